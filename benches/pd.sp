* pocket-tick power-down current

.include whole_circuit.inc

* run first, then power down at 1 us with the code held
.param en_fall=1u

.control
set num_threads=1
set norefvalue
save i(vdd) v(clk)

tran 0.5n 2.5u
meas tran idd_avg avg i(vdd) from=2u to=2.5u
meas tran clk_max max v(clk) from=2u to=2.5u
let idd_na = -idd_avg*1e9
let clk_max_mv = clk_max*1000
print idd_na clk_max_mv
.endc
.end
