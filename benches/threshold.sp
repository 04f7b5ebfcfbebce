* pocket-tick zeroed comparator threshold against Vref

.include ../circuits/pocket_tick.sp

* the corner's trimmed code, picked by its supply as in the jitter bench
.param code = {vdd < 1.14 ? 23 : (vdd > 1.26 ? 73 : 45)}
.param b6 = {floor(code/64)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}

* two zeroing windows, each followed by a slow ramp through the threshold: 0.01 mV/ns
* after the first and 0.02 mV/ns after the second
.param t_zero1=0 t_free1=500n t_zero2=1360n t_free2=1420n
.param v_start=-3m v_end=3m
.param t_end1={t_free1 + 20n + (v_end - v_start)/1e4}
.param t_end2={t_free2 + 20n + (v_end - v_start)/2e4}

* supply, EN and trim drivers through 1 kOhm, 200 ps edges
VDD vdd 0 {vdd}
VEN en_drive 0 pwl(0 0 10n 0 10.2n {vdd})
REN en_drive en 1k
VT6 t6_drive 0 {b6*vdd}
VT5 t5_drive 0 {b5*vdd}
VT4 t4_drive 0 {b4*vdd}
VT3 t3_drive 0 {b3*vdd}
VT2 t2_drive 0 {b2*vdd}
VT1 t1_drive 0 {b1*vdd}
VT0 t0_drive 0 {b0*vdd}
RT6 t6_drive trim6 1k
RT5 t5_drive trim5 1k
RT4 t4_drive trim4 1k
RT3 t3_drive trim3 1k
RT2 t2_drive trim2 1k
RT1 t1_drive trim1 1k
RT0 t0_drive trim0 1k

* bias and ladder with both comparators on VREF, as in the core
XBIAS vdd 0 en vbn vbc bias
XLADDER vdd 0 en vbn vbc trim6 trim5 trim4 trim3 trim2 trim1 trim0 vref ich_a ich_b ladder
RCHA ich_a 0 20k
RCHB ich_b 0 20k
XCMP vdd 0 en vbn vbc sense vref out az comparator
XOTHER vdd 0 en vbn vbc vref vref other vdd comparator
COUT out 0 50f
COTHER other 0 50f

* zeroing windows from a driver at the supply
VAZ az_drive 0 pwl(0 {vdd} {t_free1} {vdd} {t_free1+0.2n} 0 {t_zero2} 0 {t_zero2+0.2n} {vdd}
+ {t_free2} {vdd} {t_free2+0.2n} 0)
RAZ az_drive az 1k

* sense input: Vref plus the ramp through 1 kOhm, stiff enough that the pair's
* kickback cannot move it while the ramp crawls through the threshold
VOFF offset 0 pwl(0 {v_start} {t_free1+20n} {v_start} {t_end1} {v_end} {t_zero2} {v_end}
+ {t_zero2+20n} {v_start} {t_free2+20n} {v_start} {t_end2} {v_end})
BSENSE sense_drive 0 V=v(vref) + v(offset)
RSENSE sense_drive sense 1k

.control
set num_threads=1
set norefvalue
save v(out) v(offset) v(vref) v(vdd)

* threshold at each temperature, from both ramp rates extrapolated to a static input
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 125
let threshold = vector(3)
let index = 0
while index < 3
  let temp_now = temps[index]
  option temp = $&temp_now
  tran 0.5n 1.8u
  let half = v(vdd)[0]/2
  meas tran trip_1 when v(out)=$&half rise=1 td=520n
  meas tran trip_2 when v(out)=$&half rise=1 td=1440n
  meas tran error_1 find v(offset) at=$&trip_1
  meas tran error_2 find v(offset) at=$&trip_2
  meas tran vref_1 find v(vref) at=$&trip_1
  let threshold[index] = (2*error_1 - error_2)*1000
  let slow_mv = error_1*1000
  let fast_mv = error_2*1000
  let vref_mv = vref_1*1000
  print temp_now vref_mv slow_mv fast_mv
  destroy
  let index = index + 1
end

let threshold_m40_mv = threshold[0]
let threshold_27_mv = threshold[1]
let threshold_125_mv = threshold[2]
let error_mv = maximum(abs(threshold))
let drift_mv = maximum(threshold) - minimum(threshold)
print threshold_m40_mv threshold_27_mv threshold_125_mv error_mv drift_mv
.endc
.end
