* pocket-tick wake-up and power-down entry

.include whole_circuit.inc

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(xdut.xcore.set)

* wake from EN rising at 10 ns
tran 0.5n 4.5u
wrdata wake_clk.txt v(clk)
meas tran rise8 when v(clk)=0.6 rise=8
meas tran fall8 when v(clk)=0.6 fall=8
let settled_high = fall8 - rise8
let t_next = rise8 + 0.5*settled_high
set settled_text = "$&settled_high"
let half_supply = v(vdd)[0]/2
meas tran set5 when v(xdut.xcore.set)=$&half_supply rise=5
set set_text = "$&set5"
let supply = v(vdd)[0]
set supply_text = "$&supply"
save v(clk)

* drop EN in the middle of the eighth CLK high phase, and run 1 us beyond it: a fixed
* 3.2 us stop came before EN fell at slow once VBN carried 1 pF
alterparam en_fall = $&t_next
let t_stop_fall = t_next + 1u
reset
tran 0.5n $&t_stop_fall
meas tran last_rise when v(clk)=0.6 rise=last
meas tran last_fall when v(clk)=0.6 fall=last
let last_high_ns = (last_fall - last_rise)*1e9
let last_high_ratio = (last_fall - last_rise)/$settled_text
print last_high_ns last_high_ratio

* EN falling from 3 ns before the fifth SET to 1 ns after it, at slow alone, where
* the gates are slowest; the last high pulse of each run against the settled one,
* each run stopped 600 ns after EN falls
setplot const
let sweep = vector(5)
if $supply_text < 1.14
  let index = 0
  while index < 5
    let t_fall = $set_text + (index - 3)*1n
    let t_stop = t_fall + 600n
    set stop_text = "$&t_stop"
    alterparam en_fall = $&t_fall
    reset
    tran 0.5n $stop_text
    meas tran sweep_rise when v(clk)=0.54 rise=last
    meas tran sweep_fall when v(clk)=0.54 fall=last
    let sweep[index] = (sweep_fall - sweep_rise)/$settled_text
    destroy
    let index = index + 1
  end
  let en_sweep_min_ratio = minimum(sweep)
  print en_sweep_min_ratio
end
.endc
.end
