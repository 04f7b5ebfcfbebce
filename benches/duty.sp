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

* Stop by the corner's supply. The duty needs two periods from the fourth, and
* the sixth rising edge at code 23 came at 1.50 to 1.62 us at typical (1.2 V),
* 1.83 to 2.09 us at slow (1.08 V) and 1.21 to 1.27 us at fast (1.32 V) over the
* 30 samples of each corner in the clean-clone CI run at commit 5a786b1, the
* first edge being latest at slow since VBN carries 1 pF.
let supply = @vdd[dc]
let stop = 2.2u
if supply > 1.14
  let stop = 1.8u
end
if supply > 1.26
  let stop = 1.45u
end

* Write the stop for the record's completeness check
echo $&stop > duty_stop.txt
tran 0.5n $&stop
wrdata duty_clk.txt v(clk)
.endc
.end
