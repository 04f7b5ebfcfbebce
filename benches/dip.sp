* pocket-tick supply dip with EN held high

.include ../circuits/pocket_tick.sp
.param dip_start=0.7u dip_edge=100n dip_hold=200n dip_floor=0.25

* supply: settled, then down to dip_floor and back with dip_edge ramps
VDD vdd 0 pwl(0 {vdd} {dip_start} {vdd} {dip_start+dip_edge} {dip_floor}
+ {dip_start+dip_edge+dip_hold} {dip_floor} {dip_start+2*dip_edge+dip_hold} {vdd})

* EN rises at 10 ns and then follows the supply, as a logic high would
VEN en_step 0 pwl(0 0 10n 0 10.2n 1)
BEN en_drive 0 v = v(vdd)*v(en_step)
REN en_drive en 1k

* code 64 from the same supply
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
tran 0.5n 2.5u
wrdata dip_clk.txt v(clk) v(vdd)
.endc
.end
