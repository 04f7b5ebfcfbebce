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

* Loosen the tolerances as the trim bench does, which moves the duty by under
* 0.01 points and the frequency by up to 0.04%.
option reltol=2e-4 trtol=15

* Stop at 2.2 us. The duty needs two periods from the fourth, and the sixth rising
* edge at slow, code 23, came at 1.83 to 2.09 us over the 30 samples of the
* clean-clone CI run at commit 0fe3ca8, the first edge being later since VBN
* carries 1 pF.
tran 0.5n 2.2u
wrdata duty_clk.txt v(clk)
.endc
.end
