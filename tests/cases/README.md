# Waveform test cases

These records are in the format that ngspice `wrdata` writes with `wr_singlescale` and `wr_vecnames` set, so they carry no comments. Every clock swings between 0 V and 1.2 V with 50 ps ramps, and the time steps are uneven. The files are written by `write_case_files` in `tests/test_waveform.py`.

| File | Contents |
|------|----------|
| `clean_4mhz_47pct.txt` | A 4.00 MHz clock at 47% duty (`v(clk)`) with ten rising edges from 100 ns, and a supply current (`i(vdd)`) of 100 uA plus 20 uA while the clock is high, run to 2.6 us. |
| `unequal_periods.txt` | A settling clock (`v(xdut.clk)`) with periods of 400, 300, 280, 251, 253, 262.5, 250.5, 250 and 250 ns, so the worst error from the fourth period on is 5% in period 6. |
| `truncated.txt` | The clean clock cut off at 1.3 us, although the run was to reach 2.6 us. |
| `garbled_token.txt` | A short clock record with the word `undefined` in place of a number on line 41. |
| `garbled_short_row.txt` | The same record with only the time field on line 61. |
| `runt.txt` | A 4.00 MHz clock at 50% duty with a 2 ns runt pulse that peaks at 0.96 V, placed 40 ns after the fifth falling edge. |

## Loop-gain deck

`loop_gain_deck.sp` is a linear loop whose gain is a parameter: a diode conductance at the VBN node, a feedback current of that gain times the diode's current, and a probe that carries the diode's current. `tests/test_bias_loop_gain.py` puts the bias bench's own `loop_gain` line into it and runs it at gains from 0.3 to 2.5, so a reading that folds above one fails.

## Own rule layouts

`own_rules_layouts.py` draws the layouts for `tests/test_own_rules.py` with `klayout.db`, on a 1 nm grid, each with one top cell named `core`. No GDS is kept in the repository. Run `python3 tests/cases/own_rules_layouts.py FOLDER` to write them all for viewing.

Every layout has a lone tied substrate tap at (-200, -200) um, so that Activ, Cont and Metal1 are present. The LU.b cases place a small N+ area and its ties at set distances (19, 20 and 21 um straight across, at 45 degrees and at 22.5 degrees), a 30 um N+ row with ties at one or both ends, an untied tap, a tap in NWell and N+ in NWell. The spacing cases of each rule set the space 10 nm under, at and over the limit, the width 10 nm over and at the limit, and the run 100 nm under and over the limit, with the wide line on either side, two wide lines, unequal gaps in both orders, a thin line between two wide ones, and a notch between two blocks of one line.

## Datasheet inputs

`datasheet/` holds bench logs in the form that the trim bench prints, for `tests/test_datasheet.py`. `trim_command.log` has the nine points of code 49, with +1.000% at 27 C and 1.2 V and a worst point of -2.500% at 125 C and 1.32 V. `trim_missing_point.log` lacks that point, and `trim_garbled.log` has an unreadable value at 27 C and 1.08 V.

## Model parameter files

`model_known.params` is a parameter file of the real-number model with a known answer, written by `write_case_files` in `tests/test_model_icarus.py`. Its a is 4 pF at every point, its b is -90, -100 and -120 ns at -40, 27 and 125 C at 1.2 V and -95 and -110 ns at 1.08 and 1.32 V at 27 C, its ready delay is 210, 200, 180, 195 and 205 ns and its ramp_k 0.92, 0.9, 0.85, 0.86 and 0.95 at the same points, and R_s is 49, 50 and 52 kOhm plus a quarter of a kOhm per code at -40, 27 and 125 C. At code 10, 27 C and 1.2 V the half-period is then exactly 110 ns and the first rising edge comes 200 + 0.9 x 110 = 299 ns after EN. `model_garbled.params` has a word in place of a number on line 76, `model_incomplete.params` lacks code 127, and `model_repeated.params` gives `a_pf` a second time on its last line.

`model_false_code.params` is `model_known.params` with R_s at code 68 and -40 C raised from 66.0 to 66.6 kOhm, 2.4 steps above the line, as a false operating point of the ladder gave it at ff, -40 C (design review, H3). The R_s regularity check in `tests/test_model_steps.py` must reject it. It is written by `write_case_files` in that test.

`model_enable_tb.sv` runs the model on `model_known.params` and prints every clock edge: EN falls once in a high phase and once in a low phase, and the trim code changes in a high phase. It also prints `frequency_hz` with SCALE at 1 and at 2.

## Logic bench outputs

These are lines in the form that `benches/pocket_tick_trim_tb.sv` prints, read by `tests/test_logic_bench.py`. The three probe files are written by `write_case_files` in that test, from a frequency table that falls straight from 6.00 MHz at code 0 by 30 kHz a code. The run files are typed in.

| File | Contents |
|------|----------|
| `logic_probe_linear.log` | A probe run with a frequency at each of the 128 codes. |
| `logic_probe_missing_code.log` | The same run with code 77 left out. |
| `logic_probe_infinite.log` | The same run with an infinite frequency at code 90. |
| `logic_run_clean.log` | A search case with four passed checks and no unknown output bits. |
| `logic_run_misses.log` | A load case with two misses and two unknown output bits. |
| `logic_run_truncated.log` | The clean case cut off before its end line. |
| `logic_run_miscounted.log` | The clean case whose end line claims five checks. |
| `logic_run_garbled.log` | The clean case with a result line that names no case or check. |

The two netlists are Yosys JSON netlists, written by `write_case_files` in the same test, which names itself in their `creator` field. Each holds the two reset synchronisers (`ref_reset_meta`, `ref_reset_n` on clk_ref and `osc_reset_meta`, `osc_reset_n` on osc_clk, all reset from rst_n), a clk_ref flop `state` reset by `ref_reset_n`, and an osc_clk flop `edges`.

| File | Contents |
|------|----------|
| `logic_netlist_clean.json` | `edges` is reset by `osc_reset_n`, active low. |
| `logic_netlist_rst_n.json` | `edges` is reset straight from rst_n. |

## Flow bench outputs

| File | Contents |
|------|----------|
| `flow_route.log` | Three detailed-route passes that end with 14, 3 and 2 violations. |
| `flow_route_no_count.log` | The same log without its violation counts. |
| `flow_sta_hold_worse.log` | OpenSTA's worst slacks with hold (0.463 ns) worse than setup (96.0869 ns). |
| `flow_sta_setup_worse.log` | Setup at -1.25 ns, worse than hold at 0.31 ns. |
| `flow_sta_infinite.log` | An infinite setup slack, as OpenSTA prints when no path is timed. |
| `flow_sta_no_hold.log` | A setup slack without a hold slack. |
| `flow_sta_no_clocks.log` | Slacks with no clock defined. |
