# pocket-tick

pocket-tick is a 4.00 MHz trimmed RC relaxation oscillator, built as a hard macro in IHP SG13G2 from sg13_lv transistors, rppd resistors and cap_cmim capacitors. A constant-gm beta multiplier makes the unit current, whose gm tracks one rppd resistor. Mirrors of that current set Vref across a 7-bit trimmed rppd string and charge two 4 pF timing capacitors in turn. Each capacitor sits under an rppd resistor R_x, and its comparator senses the top of R_x, so each half-period is

    t_half = (R_s(code) - R_x) * C_t + t_d

and the current cancels. A NOR SR latch steers the charge current make-before-break and drives CLK. The trim is set once in production at 27 C and 1.2 V. The search aims at 4.04 MHz, 1% above the nominal frequency, because a trimmed part loses frequency at both temperature ends and at low supply; every error below is still taken against 4.00 MHz.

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
                              | two comparators, NOR latch, ready    |
                              | delay, steering, CLK buffer          |
                              +--------------------------------------+
```

ENI is the internal enable: it follows EN, but a falling EN waits for the end of a CLK high phase.

The core is drawn (`layout/core.py`, picture below) and passes the kit's DRC and LVS in `signoff/core.toml`. Every bench of `signoff/pocket_tick.toml` simulates the core's extraction together with the bias and ladder schematics, which are not drawn yet.

![core layout](doc/core_layout.png)

## Results

The table below comes from the whole `signoff run signoff/pocket_tick.toml` that `.ci/run` made on a clean clone, on the schematic (no block is drawn yet). `scripts/results_table.py` wrote it from that run's `build/signoff/pocket_tick/spec/values.csv`. Mismatch rows show the range over their samples. Rows marked pending are listed with their reasons in `signoff/pending`.

| Row | Limit | Unit | typical | slow | fast | Status |
|---|---|---|---|---|---|---|
| oscillates_typical | >= 3.2 and <= 4.8 | MHz | 3.63 |  |  | met, schematic |
| oscillates | >= 6 | edges | 10 | 8 | 13 | met, schematic |
| trimmed_error | <= 4 | % | 2.94 | 2.457 | 3.189 | met, schematic |
| trimmed_error_stretch | <= 2 | % | 2.94 | 2.457 | 3.189 | missed, stretch, schematic |
| range_high | >= 4.8 | MHz | 6.56 | 5.374 | 7.934 | met, schematic |
| range_low | <= 3.2 | MHz | 2.522 | 2.092 | 3.03 | met, schematic |
| vref_step | <= 0.6 | % | 0.494 | 0.4928 | 0.5008 | met, schematic |
| vref_in_range | >= 0 | mV |  | 167.7 |  | met, schematic |
| wake_first_edge | <= 1000 | ns | 253.5 | 363.9 | 179.9 | met, schematic |
| wake_settling | <= 1 | % | 1.801e-06 | 0.002426 | 0.0002767 | met, schematic |
| idd_run | <= 140 | uA | 48.42 |  |  | met, schematic |
| idd_powerdown | <= 500 | nA |  |  | 292.1 | met, schematic |
| duty | >= 44 and <= 56 | % | 47.8 to 53.75 (30) |  |  | met, schematic |
| model_agreement | <= 1.5 | % |  |  |  | pending, not built |
| jitter | <= 0.1 | % | 0.2328 | 0.2373 | 0.246 | missed, stretch, schematic |
| bias_startup | <= 500 | ns | 162.4 | 182.5 | 148.9 | met, schematic |
| bias_loop_gain | <= 0.8 |  | 0.4679 | 0.4795 | 0.4701 | met, schematic |
| logic_bench | <= 0 |  |  |  |  | pending, not built |
| logic_reset | <= 0 |  |  |  |  | pending, not built |
| flow_violations | <= 0 |  |  |  |  | pending, not built |
| flow_slack_slow | >= 0 | ns |  |  |  | pending, not built |
| flow_slack_fast | >= 0 | ns |  |  |  | pending, not built |
| ramp_start_a | >= -1 and <= 1 | mV | -0.2805 | -0.1985 | -0.3809 | met, schematic |
| ramp_start_b | >= -1 and <= 1 | mV | -0.2802 | -0.1987 | -0.3806 | met, schematic |
| power_down_entry | >= 0.9 |  | 1 | 1 | 1 | met, schematic |
| wake_no_runt | >= 0.8 |  | 0.925 to 0.9996 (30) |  |  | met, schematic |
| wake_first_edge_mismatch | <= 1000 | ns | 238.8 to 267.2 (30) |  |  | met, schematic |

The jitter row is a stretch row that gates nothing. Its figures are estimates from `.noise` at 125 C, at each corner's process and supply, so the typical column is also at 125 C. The trimmed error is judged on the schematic until the core is drawn and extracted. Empty cells belong to rows that the specification names at one corner only.

## Sign-off

`signoff` is a tool that this project needs; it is installed on the build machine and is not part of the project. `make check` runs the tests, the project's own rule checks on the drawn core, and then `signoff run` on every configuration in `signoff/`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Using it

| command | what it does |
|---|---|
| `make layout` | draws the core: `build/layout/core.gds` and `doc/core_layout.png` |
| `make typical` | whole circuit at typical, code 64: frequency, edges and supply current |
| `make corners` | the run, wake, pd and ladder benches at typical, slow and fast |
| `make mc` | the 30 fixed-seed mismatch samples of the duty bench |
| `make trim CORNER=slow` | the trim search and its nine temperature and supply points at one corner |
| `make rules` | the project's own LU.b and wide-line spacing checks on the drawn core (`rules/README.md`) |
| `make crossings` | the block benches at the nine crossings of the specification's ranges, outside CI (about 18 minutes on two cores) |
| `make mc-trim` | the trim search on five fixed-seed mismatch samples at typical, outside CI |
| `make check` | pytest, the own rule checks, then `signoff run` on every configuration, side by side |
| `make tables` | regenerates the gm/ID tables in `sizing/tables/` |

`make typical` and `make check` install the Python packages that they use (`requirements.txt`), so they are all the set-up that a fresh machine needs beside the PDK under `PDK_ROOT`, ngspice and `signoff`. `make layout` writes `build/layout/core.gds` and `doc/core_layout.png` with `$PYTHON_EXE` (default `python3`), which needs the klayout module; it installs gdstk if it is missing. `make model-check` and `make datasheet` are not built yet and say so.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block: bias, ladder, comparator, latch, core, pocket_tick |
| `benches/` | ngspice decks, one per bench of `signoff/pocket_tick.toml` and `signoff/core.toml` |
| `layout/` | the core's layout script |
| `scripts/` | waveform measurement, the trim search, the crossings and mismatch trim runs, and this README's results table |
| `rules/` | the project's own measurement of two of the kit's layout rules |
| `sizing/` | gm/ID and delay tables and their generators |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/`, `mismatch/` | configurations for `make crossings` and `make mc-trim`, outside CI |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | the design review and the design notes |
