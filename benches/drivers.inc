* pocket-tick bench drivers and CLK load

.param en_fall=1
.param b6=1 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

* supply, and drivers at the supply through 1 kOhm with 200 ps edges; EN rises at 10 ns;
* the corner sets vdd, so no bench defines it
VDD vdd 0 {vdd}
VEN en_drive 0 pwl(0 0 10n 0 10.2n {vdd} {en_fall} {vdd} {en_fall+0.2n} 0)
REN en_drive en 1k
VT6 t6_drive 0 {b6*vdd}
VT5 t5_drive 0 {b5*vdd}
VT4 t4_drive 0 {b4*vdd}
VT3 t3_drive 0 {b3*vdd}
VT2 t2_drive 0 {b2*vdd}
VT1 t1_drive 0 {b1*vdd}
VT0 t0_drive 0 {b0*vdd}
RT6 t6_drive trim6 1k
RT5 t5_drive trim5 1k
RT4 t4_drive trim4 1k
RT3 t3_drive trim3 1k
RT2 t2_drive trim2 1k
RT1 t1_drive trim1 1k
RT0 t0_drive trim0 1k

* CLK loaded with 100 fF
XDUT vdd 0 en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk pocket_tick
CLOAD clk 0 100f
