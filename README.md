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
| VDD | supply | 1.08 to 1.32 V | 52.6 uA running at typical, 350 nA in power-down at fast (the CI run below, core extracted) |
| VSS | ground | 0 V | |
| EN | input | CMOS, 0 V or VDD; high runs | gate load; characterised from 1 kOhm with 200 ps edges |
| TRIM[6:0] | input | CMOS, 0 V or VDD; binary, MSB first; a higher code gives a lower frequency | gate load; hold static while running and keep driven in power-down |
| CLK | output | CMOS, 0 V or VDD; low in power-down | characterised into 100 fF |

The trim logic `pocket_tick_trim` (`logic/pocket_tick_trim.sv`) goes in your chip's digital part. The datasheet (Production trim) gives its pins, its parameters and the production procedure.

## Results

The table below comes from the whole `signoff run signoff/pocket_tick.toml` that `.ci/run` made on a clean clone at commit c9aab4f, in which `make check` took 1381 s on 8 cores. Every circuit row is simulated with the drawn core extracted and the bias and ladder on their schematics ("core extracted"). The model rows compare the model with that circuit, and the logic and flow rows come from Icarus and the stock OpenROAD flow. `scripts/results_table.py` wrote the table from that run's `build/signoff/pocket_tick/spec/values.csv`. Mismatch rows show the range over their samples. Rows marked pending are listed with their reasons in `signoff/pending`.

| Row | Limit | Unit | typical | slow | fast | Status |
|---|---|---|---|---|---|---|
| oscillates_typical | >= 3.2 and <= 4.8 | MHz | 3.521 |  |  | met, core extracted |
| oscillates | >= 6 | edges | 10 | 8 | 12 | met, core extracted |
| trimmed_error | <= 4 | % | 1.044 | 1.647 | 1.291 | met, core extracted |
| trimmed_error_stretch | <= 2 | % | 1.044 | 1.647 | 1.291 | met, core extracted |
| range_high | >= 4.8 | MHz | 6.409 | 5.031 | 7.985 | met, core extracted |
| range_low | <= 3.2 | MHz | 2.441 | 1.993 | 2.973 | met, core extracted |
| vref_step | <= 0.6 | % | 0.5399 | 0.5381 | 0.5504 | met, core extracted |
| vref_in_range | >= 0 | mV |  | 91.92 |  | met, core extracted |
| wake_first_edge | <= 1000 | ns | 349 | 476.2 | 252.1 | met, core extracted |
| wake_settling | <= 1 | % | 0.0004067 | 0.001869 | 0.0005675 | met, core extracted |
| idd_run | <= 140 | uA | 52.62 |  |  | met, core extracted |
| idd_powerdown | <= 500 | nA |  |  | 350.4 | met, core extracted |
| duty | >= 44 and <= 56 | % | 47.18 to 51.87 (30) |  |  | met, core extracted |
| model_agreement | <= 1.5 | % | 0.2023 | 0.1164 | 0.4051 | met, model against the whole circuit, core extracted |
| jitter | <= 0.1 | % | 0.1255 | 0.1537 | 0.1026 | missed, stretch, estimate from .noise, core extracted |
| bias_startup | <= 500 | ns | 212.2 | 236.7 | 194.2 | met, core extracted |
| bias_loop_gain | <= 0.8 |  | 0.5356 | 0.5494 | 0.528 | met, core extracted |
| logic_bench | <= 0 |  | 0 |  |  | met, trim logic around the model, Icarus |
| logic_reset | <= 0 |  | 0 |  |  | met, trim logic, Icarus |
| flow_violations | <= 0 |  | 0 |  |  | met, trim logic, stock OpenROAD flow |
| flow_slack_slow | >= 0 | ns | 0.4532 |  |  | met, trim logic, stock OpenROAD flow |
| flow_slack_fast | >= 0 | ns | 0.0769 |  |  | met, trim logic, stock OpenROAD flow |
| ramp_start_a | >= -1 and <= 1 | mV | -0.4892 | -0.3595 | -0.6365 | met, core extracted |
| ramp_start_b | >= -1 and <= 1 | mV | -0.4881 | -0.3558 | -0.6387 | met, core extracted |
| power_down_entry | >= 0.9 |  | 1.002 | 1.006 | 1.001 | met, core extracted |
| wake_no_runt | >= 0.8 |  | 0.9432 to 0.9985 (30) |  |  | met, core extracted |
| wake_first_edge_mismatch | <= 1000 | ns | 291.5 to 328 (30) |  |  | met, core extracted |
| duty_slow | >= 44 and <= 56 | % |  | 45.59 to 53.06 (30) |  | met, core extracted |
| duty_fast | >= 44 and <= 56 | % |  |  | 48.38 to 51.02 (30) | met, core extracted |
| duty_sigma | <= 1 | points | 0.9409 | 1.538 | 0.5355 | missed, pending, core extracted |
| trim_supply | <= 0.4 | % | 0.765 | 1.255 | 0.443 | missed, pending, core extracted |
| trim_temperature | <= 0.7 | % | 1.19 |  |  | missed, pending, core extracted |
| trimmed_error_bcs_passives | <= 4 | % |  | 2.257 |  | met, core extracted |
| model_agreement_aim | <= 0.6 | % | 0.2023 | 0.1164 | 0.4051 | met, model against the whole circuit, core extracted |
| model_params_current | <= 0.1 | % | 0 | 0 | 0 | met, committed model parameters against this run's fit |
| supply_dip_pulse | >= 0.8 |  | 0.9974 | 0.9964 | 0.9983 | met, core extracted |
| supply_ramp_pulse | >= 0.8 |  |  | 0.9964 | 0.9983 | met, core extracted |

The trimmed error is judged against 4.00 MHz after a search that aims at 4.04 MHz. The jitter row is a stretch row that gates nothing. Its figures are estimates from `.noise` at 125 C, at each corner's process and supply and trimmed code, so the typical column is also at 125 C; a seeded transient-noise run at typical, 125 C gives 0.098% (`make jitter-check`, design notes, Transient-noise cross-check). Empty cells belong to rows that name fewer corners. The duty rows run at code 23, the lowest code that a corner trims to. Three rows are still missed after the attempts recorded in `doc/design_notes.rst`: the supply and temperature terms of the trimmed frequency and the duty spread at slow. The crossings of the specification's ranges and five mismatch samples of the trim search are run outside CI (`make crossings`, `make mc-trim`); their tables, and the records of every design change, are in `doc/design_notes.rst`. The four planted faults (`tests/faults/`) are each caught in the same run: `bias_clamp_held` fails `bias_startup`, `reset_switch_weak` fails `ramp_start_a`, `counter_wraps` fails `logic_bench`, and `cap_unit_on_top_b` fails LVS in `signoff/core.toml`.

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
