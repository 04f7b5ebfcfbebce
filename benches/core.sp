* pocket-tick core on ideal charge currents and Vref at code 64

.include ../circuits/bias.sp
.include ../circuits/core.sp

* supply, EN rising at 10 ns through 1 kOhm, and the ladder's code-64 values of the corner
VDD vdd 0 {vdd}
VEN en_drive 0 pwl(0 0 10n 0 10.2n {vdd})
REN en_drive en 1k
VVREF vref 0 {vref}
ICHA 0 ich_a {ich}
ICHB 0 ich_b {ich}

* bias from the core's internal enable, as in the top level
XBIAS vdd 0 eni vbn vbc bias
XDUT vdd 0 en vbn vbc vref ich_a ich_b clk eni core
CLOAD clk 0 100f

.control
set num_threads=1
save v(clk)
tran 0.5n 3u

* mean half-period over three periods from the third rising edge
meas tran t_first when v(clk)=0.6 rise=3
meas tran t_last when v(clk)=0.6 rise=6
let t_half_ns = (t_last - t_first)/6*1e9
print t_half_ns
.endc
.end
