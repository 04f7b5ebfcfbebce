* pocket-tick duty cycle and wake-up over mismatch

.include whole_circuit.inc

* lowest code that a corner trims to (slow, code 28)
.param b6=0 b5=0 b4=1 b3=1 b2=1 b1=0 b0=0

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(clk)

* Stop at 2.2 us. The sixth rising edge at slow and code 28 comes at about
* 1.9 us, the first edge being later since VBN carries 1 pF, and the duty needs
* two periods from the fourth.
tran 0.5n 2.2u
wrdata duty_clk.txt v(clk)
.endc
.end
