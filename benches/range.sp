* pocket-tick trim range at codes 0 and 127

.include code0.inc
VHI code_high 0 {vdd}

* code 127: lowest frequency
RENL en_drive en_low 1k
RL6 code_high low6 1k
RL5 code_high low5 1k
RL4 code_high low4 1k
RL3 code_high low3 1k
RL2 code_high low2 1k
RL1 code_high low1 1k
RL0 code_high low0 1k
XLOW vdd 0 en_low low6 low5 low4 low3 low2 low1 low0 clk_low pocket_tick
CLOW clk_low 0 100f

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(clk_high) v(clk_low)
tran 0.5n 3.8u
wrdata range_clk.txt v(clk_high) v(clk_low)
.endc
.end
