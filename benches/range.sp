* pocket-tick trim range at codes 0 and 127

.include ../circuits/pocket_tick.sp

* supply, and drivers at the supply through 1 kOhm with 200 ps edges
VDD vdd 0 {vdd}
VEN en_drive 0 pwl(0 0 10n 0 10.2n {vdd})
VHI code_high 0 {vdd}
VLO code_low 0 0

* code 0: highest frequency
RENH en_drive en_high 1k
RH6 code_low high6 1k
RH5 code_low high5 1k
RH4 code_low high4 1k
RH3 code_low high3 1k
RH2 code_low high2 1k
RH1 code_low high1 1k
RH0 code_low high0 1k
XHIGH vdd 0 en_high high6 high5 high4 high3 high2 high1 high0 clk_high pocket_tick
CHIGH clk_high 0 100f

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
