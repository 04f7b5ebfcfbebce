* pocket-tick at code 0, the highest frequency, for the range benches

.include ../circuits/pocket_tick.sp

* supply, and drivers at the supply through 1 kOhm with 200 ps edges
VDD vdd 0 {vdd}
VEN en_drive 0 pwl(0 0 10n 0 10.2n {vdd})
VLO code_low 0 0

* code 0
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
