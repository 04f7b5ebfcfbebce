* pocket-tick whole circuit at code 64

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
save v(clk) i(vdd) v(xdut.xcore.top_a) v(xdut.xcore.top_b) v(xdut.xcore.rst_a) v(xdut.xcore.rst_b)
tran 0.5n 3u

* ramp start on each capacitor, third release after wake-up
meas tran ramp_start_a find v(xdut.xcore.top_a) when v(xdut.xcore.rst_a)=0.6 fall=3
meas tran ramp_start_b find v(xdut.xcore.top_b) when v(xdut.xcore.rst_b)=0.6 fall=3
let ramp_start_a_mv = ramp_start_a*1000
let ramp_start_b_mv = ramp_start_b*1000
print ramp_start_a_mv ramp_start_b_mv

set wr_singlescale
set wr_vecnames
wrdata run_clk.txt v(clk) i(vdd)
.endc
.end
