* pocket-tick duty cycle and wake-up over mismatch

.include whole_circuit.inc

* lowest code that a corner trims to (slow, code 23)
.param b6=0 b5=0 b4=1 b3=0 b2=1 b1=1 b0=1

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(clk)

* Stop at 2.2 us. The sixth rising edge at slow came at about 1.9 us at code 28,
* the first edge being later since VBN carries 1 pF, and the duty needs two
* periods from the fourth.
tran 0.5n 2.2u
wrdata duty_clk.txt v(clk)
.endc
.end
