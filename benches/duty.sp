* pocket-tick duty cycle over mismatch

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include ../circuits/pocket_tick.sp
.param vdd=1.2

* supply and 1.2 V drivers through 1 kOhm, 200 ps edges
VDD vdd 0 {vdd}
VEN en_drive 0 pwl(0 0 10n 0 10.2n {vdd})
REN en_drive en 1k
VHI code_high 0 {vdd}
VLO code_low 0 0
RT6 code_high trim6 1k
RT5 code_low trim5 1k
RT4 code_low trim4 1k
RT3 code_low trim3 1k
RT2 code_low trim2 1k
RT1 code_low trim1 1k
RT0 code_low trim0 1k

XDUT vdd 0 en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk pocket_tick
CLOAD clk 0 100f

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(clk)
tran 0.5n 2.5u
wrdata duty_clk.txt v(clk)
.endc
.end
