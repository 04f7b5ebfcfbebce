* pocket-tick slow supply ramp with EN tied high

.include ../circuits/pocket_tick.sp
.param ramp_start=10n ramp_time=10u

* supply ramps from 0 to vdd; EN and trim6 are tied to it through 1 kOhm
VDD vdd 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd})
REN vdd en 1k
RT6 vdd trim6 1k
RT5 0 trim5 1k
RT4 0 trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

* CLK loaded with 100 fF
XDUT vdd 0 en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk pocket_tick
CLOAD clk 0 100f

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd)
tran 0.5n 10.8u
wrdata ramp_clk.txt v(clk) v(vdd)
.endc
.end
