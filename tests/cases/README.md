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
