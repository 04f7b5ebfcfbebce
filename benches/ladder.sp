* pocket-tick Vref ladder over all codes and comparator input range

.include ../circuits/pocket_tick.sp

* code 0 while the bias starts, then every code in turn for one hold each; a
* transient rather than an operating point per code, because an operating point
* can settle in a false state with no error
.param t_first=1u t_hold=200n

* supply, EN and trim drivers through 1 kOhm, 200 ps edges; EN is high from the
* start, so that the input-range sweep below runs on the same bias; bit b toggles every
* 2^b holds
VDD vdd 0 {vdd}
VEN en_drive 0 {vdd}
REN en_drive en 1k
VT6 t6_drive 0 pulse(0 {vdd} {t_first + 64*t_hold} 0.2n 0.2n {64*t_hold - 0.2n} {128*t_hold})
VT5 t5_drive 0 pulse(0 {vdd} {t_first + 32*t_hold} 0.2n 0.2n {32*t_hold - 0.2n} {64*t_hold})
VT4 t4_drive 0 pulse(0 {vdd} {t_first + 16*t_hold} 0.2n 0.2n {16*t_hold - 0.2n} {32*t_hold})
VT3 t3_drive 0 pulse(0 {vdd} {t_first + 8*t_hold} 0.2n 0.2n {8*t_hold - 0.2n} {16*t_hold})
VT2 t2_drive 0 pulse(0 {vdd} {t_first + 4*t_hold} 0.2n 0.2n {4*t_hold - 0.2n} {8*t_hold})
VT1 t1_drive 0 pulse(0 {vdd} {t_first + 2*t_hold} 0.2n 0.2n {2*t_hold - 0.2n} {4*t_hold})
VT0 t0_drive 0 pulse(0 {vdd} {t_first + t_hold} 0.2n 0.2n {t_hold - 0.2n} {2*t_hold})
RT6 t6_drive trim6 1k
RT5 t5_drive trim5 1k
RT4 t4_drive trim4 1k
RT3 t3_drive trim3 1k
RT2 t2_drive trim2 1k
RT1 t1_drive trim1 1k
RT0 t0_drive trim0 1k

* bias and ladder, VREF loaded by both ramp comparators as in the core; the core itself
* oscillates and has no operating point, so its comparators stand alone here, zeroing
* as they do while the ready delay holds the core
XBIAS vdd 0 en vbn vbc bias
XLADDER vdd 0 en vbn vbc trim6 trim5 trim4 trim3 trim2 trim1 trim0 vref ich_a ich_b ladder
XLOADA vdd 0 en vbn vbc vref vref out_a vdd comparator
XLOADB vdd 0 en vbn vbc vref vref out_b vdd comparator
RCHA ich_a 0 20k
RCHB ich_b 0 20k
CLA out_a 0 5f
CLB out_b 0 5f

* comparator under test on its own supply, zeroing at a swept common mode: its first
* stage then holds its INN-side gate at the common mode plus its offset. Its tail
* current is its supply current less that of a second one whose inputs sit at VDD,
* which cuts its pair off, and both second stages carry the same current.
VCM common 0 0
VDDT vddt 0 {vdd}
VDDD vddd 0 {vdd}
XCMPT vddt 0 en vbn vbc common common out_tail vddt comparator
XCMPD vddd 0 en vbn vbc vddd vddd out_idle vddd comparator
CCMPT out_tail 0 5f
CCMPD out_idle 0 5f

.nodeset v(vbn)=0.3

.control
set num_threads=1
set norefvalue

* Vref at the end of every hold, and its change over the hold's second half
let vr = vector(128)
let settle = vector(128)
save v(vref)
tran 2n 26.7u
let code = 0
while code < 128
  let t_end = 1u + (code + 1)*200n - 2n
  let t_mid = 1u + (code + 0.5)*200n
  meas tran vref_end find v(vref) at=$&t_end
  meas tran vref_mid find v(vref) at=$&t_mid
  let vr[code] = vref_end
  let settle[code] = abs(vref_end/vref_mid - 1)*100
  let code = code + 1
end
setplot const
let settle_max_pct = maximum(settle)
print settle_max_pct

* code steps
let step = vector(127)
let index = 0
while index < 127
  let step[index] = (vr[index+1]/vr[index] - 1)*100
  let index = index + 1
end

* the smallest signed step shows the string monotonic, so codes 0 and 127 are its ends
let step_min_pct = minimum(step)
let step_max_pct = maximum(abs(step))
let step_7_8_pct = abs(step[7])
let step_15_16_pct = abs(step[15])
let step_31_32_pct = abs(step[31])
let step_63_64_pct = abs(step[63])
let vref_min_mv = minimum(vr)*1000
let vref_max_mv = maximum(vr)*1000
print step_min_pct step_max_pct step_7_8_pct step_15_16_pct step_31_32_pct step_63_64_pct vref_min_mv vref_max_mv

* Comparator input range: the common-mode span over which the zeroed first stage
* balances within 20 mV of the common mode, so its pair and load still have gain, with
* the tail current within 5% of its value at the middle of the Vref span
save all
dc vcm 0 1.0 0.005
let tail = i(vddd) - i(vddt)
let middle = (vref_min_mv + vref_max_mv)/2000
meas dc tail_middle find tail at=$&middle
let tail_middle_ua = tail_middle*1e6
let tail_error = abs(tail/tail_middle - 1)
let balance = abs(v(xcmpt.gn) - v(common))
let right = (balance lt 0.02) and (tail_error lt 0.05)
let range_low_mv = minimum(right*v(common) + (1 - right)*10)*1000
let range_high_mv = maximum(right*v(common) - (1 - right)*10)*1000
let range_margin_mv = vref_min_mv - range_low_mv
if range_high_mv - vref_max_mv lt range_margin_mv
  let range_margin_mv = range_high_mv - vref_max_mv
end
print tail_middle_ua range_low_mv range_high_mv range_margin_mv

* the same margin over the codes that a part runs at: up to eight above the highest
* code that a corner or crossing trims to (the trim bench's codes, typed in)
let code_top = 81
let vref_top_mv = vr[code_top]*1000
let range_margin_trimmed_mv = vref_min_mv - range_low_mv
if range_high_mv - vref_top_mv lt range_margin_trimmed_mv
  let range_margin_trimmed_mv = range_high_mv - vref_top_mv
end
print vref_top_mv range_margin_trimmed_mv
.endc
.end
