* pocket-tick duty cycle and wake-up over mismatch

.include whole_circuit.inc

* lowest code that a corner trims to (slow, code 34)
.param b6=0 b5=1 b4=0 b3=0 b2=0 b1=1 b0=0

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(clk)

* Stop at 1.8 us. The sixth rising edge at slow and code 23 comes at about
* 1.65 us, and the duty needs two periods from the fourth.
tran 0.5n 1.8u
wrdata duty_clk.txt v(clk)
.endc
.end
