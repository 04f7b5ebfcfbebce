# pocket-tick

pocket-tick is a 4.00 MHz trimmed RC relaxation oscillator, built as a hard macro in IHP SG13G2 from sg13_lv transistors, rppd resistors and cap_cmim capacitors. You trim it once in production at 27 C and 1.2 V, and it then holds its frequency from -40 to 125 C and 1.08 to 1.32 V and gives a usable clock within a microsecond of EN rising. The datasheet, `doc/datasheet.rst`, is where you should start if you are designing it in.

A constant-gm beta multiplier makes the unit current, whose gm tracks one rppd resistor. Mirrors of that current set Vref across a 7-bit trimmed rppd string and charge two 4 pF timing capacitors in turn. Each capacitor sits under an rppd resistor R_x, and its comparator senses the top of R_x, so each half-period is

    t_half = (R_s(code) - R_x) * C_t + t_d

and the current cancels. A NOR SR latch steers the charge current make-before-break and drives CLK. Each comparator is auto-zeroed while its own capacitor is held in reset, so its offset does not come back as drift after trim. The search aims at 4.04 MHz, 1% above the nominal frequency, because a trimmed part loses frequency at both temperature ends and at low supply; every error below is still taken against 4.00 MHz.

```
             EN                      TRIM[6:0]
             |                           |
   +---------v---------+  VBN   +--------v-----------+  VREF
   | bias              |---+--->| ladder             |----------+
   | beta multiplier,  |   |    | PMOS legs, rppd    |  ICH_A   |
   | K = 4, start-up,  |   |    | string, 7-bit trim |------+   |
   | power-down clamps |   |    +--------------------+  ICH_B|   |
   +---------^---------+   |  +----------------------------v---v----+
             | ENI         +->| core                                 |
             +----------------| R_x + C_A, R_x + C_B, reset switches,|--> CLK
                              | two auto-zeroed comparators, NOR     |
                              | latch, ready delay, zeroing windows, |
                              | steering, CLK buffer                 |
                              +--------------------------------------+
```

ENI is the internal enable. It follows EN rising at once, but a falling EN is taken only during a CLK high phase and stops the oscillator at the end of that phase.

## Ports

The macro `pocket_tick` (`circuits/pocket_tick.sp`):

| Port | Direction | Level | Load or drive |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | 67.4 uA running at typical, code 64, 1.2 V, 27 C (`make typical` in the run below, core extracted); power-down at fast, 125 C, 1.32 V in the table below |
| VSS | ground | 0 V | |
| EN | input | CMOS, 0 V or VDD; high runs | gate load; characterised from 1 kOhm with 200 ps edges |
| TRIM[6:0] | input | CMOS, 0 V or VDD; binary, MSB first; a higher code gives a lower frequency | gate load; hold static while running and keep driven in power-down |
| CLK | output | CMOS, 0 V or VDD; low in power-down | characterised into 100 fF |

The trim logic `pocket_tick_trim` (`logic/pocket_tick_trim.sv`) goes in your chip's digital part. The datasheet (Production trim) gives its pins, its parameters and the production procedure.

## Results

Each comparator of this design is auto-zeroed while its capacitor is held in reset (design notes, Offset out of the half-period). The table below gives the figures of the present design from the whole `signoff run signoff/pocket_tick.toml` that `.ci/run` started on a clean clone with an empty HOME at commit af2f9c8, read from the benches that had finished when this page was written (the run, wake, pd, range, ladder and trim benches as far as the table shows); that run took longer than the time left to write it up, so the rows that it had not reached (duty at slow and fast, jitter, model, bias, threshold, drift, supply dip and ramp, logic and flow) are not in the table, and their figures are those that CI prints. Every circuit row is simulated with the drawn core extracted and the bias and ladder on their schematics ("core extracted"); the ladder rows run the bias, ladder and comparators on their schematics. Empty cells belong to rows that name fewer corners.

| Row | Limit | Unit | typical | slow | fast |
|---|---|---|---|---|---|
| oscillates_typical | >= 3.2 and <= 4.8 | MHz | 3.624 |  |  |
| oscillates | >= 6 | edges | 10 | 8 | 12 |
| idd_run | <= 140 | uA | 67.4 |  |  |
| ramp_start_a | >= -1 and <= 1 | mV | -0.6501 | -0.4812 | -0.8549 |
| range_high | >= 4.8 | MHz | 6.86 | 5.416 | 8.493 |
| range_low | <= 3.2 | MHz | 2.502 |  | 3.065 |
| vref_step | <= 0.6 | % | 0.5398 | 0.5374 | 0.5502 |
| vref_in_range | >= 0 | mV |  | 54.4 |  |
| wake_first_edge | <= 1000 | ns | 424.1 |  |  |
| wake_settling | <= 1 | % | 0.003063 |  |  |
| power_down_entry | >= 0.9 |  | 1.061 |  |  |
| idd_powerdown | <= 500 | nA |  |  | 470.3 |

Rows that miss are listed with their figures and reasons in `signoff/pending`, which CI prints: the trimmed frequency's temperature and supply terms, the zeroed comparator's static threshold, the model's agreement (its line in R_s no longer holds at code 0 cold, see the design notes, Offset out of the half-period), the model's committed parameters, and the CI time. The trimmed error is judged against 4.00 MHz after a search that aims at 4.04 MHz; the trim bench had not finished in that run, and its run while designing, on this circuit before the enable latch and the TOP spine change, gave 2.00% at typical (code 51), 2.91% at slow (code 28) and 1.12% at fast (code 80), core extracted. The crossings of the specification's ranges were run again for the input range alone (design notes, Input range hot at 1.08 V). `make mc-trim` (24 mismatch samples, about 7 hours) was not run for this design. Until the present design's run is written up, the datasheet's generated tables are those of the design before the zeroed comparators, and it says so. The four planted faults (`tests/faults/`) are `bias_clamp_held` (fails `bias_startup`), `reset_switch_weak` (fails `ramp_start_a`), `counter_wraps` (fails `logic_bench`) and `cap_unit_on_top_b` (fails LVS in `signoff/core.toml`); `signoff/core.toml` ended SIGNOFF PASS with its fault caught in the run at commit b93efec.

## Sign-off

`signoff` is a tool that this project needs. It is installed on the build machine and is not part of the project. `make check` runs the tests, the project's own rule checks on the drawn core, and then `signoff run` on every configuration in `signoff/`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Using it

| command | what it does |
|---|---|
| `make typical` | whole circuit at typical, code 64: frequency, edges and supply current |
| `make corners` | the run, wake, pd and ladder benches at typical, slow and fast |
| `make mc` | the 30 fixed-seed mismatch samples of the duty bench |
| `make layout` | draws the core: `build/layout/core.gds` and `doc/core_layout.png` |
| `make trim CORNER=slow` | the trim search and its nine temperature and supply points at one corner |
| `make model-check` | fits the model at each corner, compares it with the transistors at twelve points each, and copies the fitted parameters to `model/params/` |
| `make datasheet` | remakes the datasheet's tables and plots in `doc/datasheet/` from the outputs of a `signoff run` (`RUN=folder`, default `build/signoff/pocket_tick`) |
| `make logic` | the trim logic's testbench and reset test in Icarus, around the model |
| `make flow` | the trim logic through the stock OpenROAD flow, then its route violations and slack |
| `make jitter-check` | the seeded transient-noise cross-check of the jitter estimate, outside CI |
| `make rules` | the project's own LU.b and wide-line spacing checks on the drawn core (`rules/README.md`) |
| `make crossings` | the block benches at the nine crossings of the specification's ranges, outside CI (about 18 minutes on two cores) |
| `make mc-trim` | the trim search on 16 fixed-seed mismatch samples at typical and 8 at slow, outside CI (about 7 hours on two cores) |
| `make check` | pytest, the own rule checks, then `signoff run` on every configuration, side by side |
| `make tables` | regenerates the gm/ID tables in `sizing/tables/` |

`make typical` and `make check` install the Python packages that they use (`requirements.txt`), so beside the PDK under `PDK_ROOT`, ngspice, Icarus, the OpenROAD flow under `FLOW_HOME` and `signoff`, they are all the set-up that a fresh machine needs. `make layout` writes `build/layout/core.gds` and `doc/core_layout.png` with `$PYTHON_EXE` (default `python3`), which needs the klayout module, and it installs gdstk if it is missing. To run everything that CI runs, use `.ci/run` from the repository's root.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block: bias, ladder, comparator, latch, core, pocket_tick |
| `benches/` | ngspice decks, one per bench of `signoff/pocket_tick.toml` and `signoff/core.toml`, and the trim logic's testbenches |
| `logic/` | the trim logic |
| `model/` | the real-number model and its per-corner parameter files |
| `flow/` | the OpenROAD flow script, its configuration and its constraints |
| `layout/` | the core's layout script |
| `scripts/` | waveform measurement, the trim search, the model and logic benches, the crossings and mismatch trim runs, the datasheet and this README's results table |
| `rules/` | the project's own measurement of two of the kit's layout rules |
| `sizing/` | gm/ID and delay tables and their generators |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/`, `mismatch/`, `jitter/` | configurations for `make crossings`, `make mc-trim` and `make jitter-check`, outside CI |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | the datasheet, the design review and the design notes |
