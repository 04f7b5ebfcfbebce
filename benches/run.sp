* pocket-tick whole circuit at code 64

.include whole_circuit.inc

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
