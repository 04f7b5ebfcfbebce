* pocket-tick wake-up and power-down entry

.include whole_circuit.inc

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(clk)

* wake from EN rising at 10 ns
tran 0.5n 4.5u
wrdata wake_clk.txt v(clk)
meas tran rise8 when v(clk)=0.6 rise=8
meas tran fall8 when v(clk)=0.6 fall=8
let settled_high = fall8 - rise8
let t_next = rise8 + 0.5*settled_high
set settled_text = "$&settled_high"

* drop EN in the middle of the eighth CLK high phase
alterparam en_fall = $&t_next
reset
tran 0.5n 3.2u
meas tran last_rise when v(clk)=0.6 rise=last
meas tran last_fall when v(clk)=0.6 fall=last
let last_high_ns = (last_fall - last_rise)*1e9
let last_high_ratio = (last_fall - last_rise)/$settled_text
print last_high_ns last_high_ratio
.endc
.end
