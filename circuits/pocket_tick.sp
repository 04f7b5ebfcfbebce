* pocket-tick top level

.include bias.sp
.include ladder.sp
.include core.sp

.subckt pocket_tick VDD VSS EN TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] CLK
XBIAS VDD VSS ENI VBN VBC bias
XLADDER VDD VSS ENI VBN VBC TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VREF ICH_A ICH_B ladder
XCORE VDD VSS EN VBN VBC VREF ICH_A ICH_B CLK ENI core
.ends pocket_tick
