* pocket-tick duty cycle and wake-up over mismatch

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include whole_circuit.inc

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
