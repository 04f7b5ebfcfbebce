* pocket-tick wake-up and power-down entry

.include ../circuits/pocket_tick.sp
.param vdd=1.2
.param t_drop=1

* supply and 1.2 V drivers through 1 kOhm, 200 ps edges
VDD vdd 0 {vdd}
VEN en_drive 0 pwl(0 0 10n 0 10.2n {vdd} {t_drop} {vdd} {t_drop+0.2n} 0)
REN en_drive en 1k
VHI code_high 0 {vdd}
VLO code_low 0 0
RT6 code_high trim6 1k
RT5 code_low trim5 1k
RT4 code_low trim4 1k
RT3 code_low trim3 1k
RT2 code_low trim2 1k
RT1 code_low trim1 1k
RT0 code_low trim0 1k

XDUT vdd 0 en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk pocket_tick
CLOAD clk 0 100f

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
alterparam t_drop = $&t_next
reset
tran 0.5n 3.2u
meas tran last_rise when v(clk)=0.6 rise=last
meas tran last_fall when v(clk)=0.6 fall=last
let last_high_ns = (last_fall - last_rise)*1e9
let last_high_ratio = (last_fall - last_rise)/$settled_text
print last_high_ns last_high_ratio
.endc
.end
