# Own rule checks

`own_rules.py` measures two groups of the kit's rules on a GDS file with the `klayout.db` Python module: the latch-up rule LU.b and the wide-line spacing rules of Metal1 to Metal5 and TopMetal2. The kit's KLayout deck checks the same rules during sign-off. The script is the project's own second measurement, and it is stricter than the deck in the places listed below.

You run it on the drawn core with

    python3 rules/own_rules.py build/layout/core.gds --top core

or with `make rules`, which `make check` calls after the tests. Without `--top` the file must have exactly one top cell.

## Rules

| Rule | Layer | Violation |
|---|---|---|
| LU.b | Activ | part of an N+ area outside NWell more than 20 um from a tied substrate tap |
| M1.e | Metal1 | space under 0.22 um beside a line wider than 0.3 um, over a run above 1 um |
| M1.f | Metal1 | space under 0.6 um beside a line wider than 10 um, over a run above 10 um |
| M2.e to M5.e | Metal2 to Metal5 | space under 0.24 um beside a line wider than 0.39 um, over a run above 1 um |
| M2.f to M5.f | Metal2 to Metal5 | space under 0.6 um beside a line wider than 10 um, over a run above 10 um |
| TM2.bR | TopMetal2 | space under 5 um beside a line wider than 5 um, over a run above 50 um |

The values are those of the kit's rule deck and its default rule values. Metal1 has the 10 um rule (M1.f) as well as Metal2 to Metal5. TM2.bR is a recommended rule in the kit.

## Output

The script prints one line per rule with its count of violations and the boxes (in um) of the first three, then a total. It writes no file.

| Exit code | Meaning |
|---|---|
| 0 | no violation |
| 1 | at least one violation |
| 2 | the file, the top cell, or one of Activ (1/0), Cont (6/0) and Metal1 (8/0) cannot be read under the top cell |

The other layers may be empty, because a core need not use Metal5 or TopMetal2.

## How the layers are formed

The layers follow the kit's deck. PWell is the cell's extent less NWell (31/0) and PWell:block (46/21). N+ Activ is Activ (1/0) not under pSD (14/0) or nSD:block (7/21), inside PWell. A substrate tap is Activ under pSD inside PWell, and it counts as a tie only where a Cont (6/0) lands on it. A wide line is what is left of the metal after it is shrunk and grown back by half the width, so a line exactly at the width limit is not wide. The run is the projection of one edge onto the facing one, and it must pass the limit by at least 1 nm, as in the deck. TopMetal2 under IND (27/0) is never wide.

## Where it differs from the kit's deck

- LU.b flags every part of an N+ area that lies beyond 20 um. The deck flags only an N+ area that no tie reaches at all, so a long N+ row with one tie near one end passes there.
- The 20 um reach is a circle (a 256-sided polygon inside it, at most 1.5 nm short). The deck grows the ties as an octagon, which reaches up to 21.6 um at 22.5 degrees.
- A P+ tap without a contact is not a tie here.
- The spacing check looks past a wide line's own edges, so two wide lines that are too close are flagged. The deck's check is shielded, and there a wide line's own edges hide a wide neighbour. Pairs seen through a third line are dropped, and a gap seen from both sides counts once.

These differences were seen on the test layouts with the kit's deck (tables metal1, metaln, topmetal2 and latchup, one thread). It passed each of the following, and this script flags each of them.

- Two 0.31 um Metal1 lines 0.21 um apart over 1.1 um, and the same with 10.01 um lines 0.59 um apart over 10.1 um.
- Two 5.01 um TopMetal2 lines 4.99 um apart over 50.1 um.
- A 30 um N+ row with a single tie at one end.
- An N+ corner 21 um from a tie corner at 22.5 degrees (at 45 degrees the deck flags it too).
- An N+ area 5 um from a P+ tap that has no contact.
- On a core-like test layout, two 12 and 11.5 um Metal5 straps 0.5 um apart and two 6 um TopMetal2 straps 4 um apart.

## Tests

`tests/test_own_rules.py` runs the script on small layouts that `tests/cases/own_rules_layouts.py` draws into pytest's temporary folder. Every limit has a case just under and just over it, and the cases with two ties or two gaps come in both orders.
