* pocket-tick period jitter from seeded transient noise

.include ../circuits/pocket_tick.sp

* typical trims to code 45
.param b6=0 b5=1 b4=0 b3=1 b2=1 b1=0 b0=1

* noise sizes, set by the control block from the noise runs
.param hold=2.5n sigma_cmp=0 sigma_ref=0 sigma_leg=0 ref_corner=1meg

* supply, EN and trim drivers through 1 kOhm
VDD vdd 0 {vdd} ac 1
VEN en_drive 0 pwl(0 0 10n 0 10.2n {vdd})
REN en_drive en 1k
VON en_fixed 0 {vdd}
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

* whole circuit with the drawn core
XBIAS vdd 0 eni vbn vbc bias
XLADDER vdd 0 eni vbn vbc trim6 trim5 trim4 trim3 trim2 trim1 trim0 vref_leg ich_a ich_b ladder
XCORE vdd 0 en vbn vbc vref ich_a ich_b clk eni core
CLOAD clk 0 100f

* Only one comparator decides at a time, and white noise is independent from
* one decision to the next, so one white source in series with VREF stands for
* the input noise of both comparators and both R_x. 10 Ohm before it breaks the
* loop of capacitors and sources that stalled the step at EN.
RVREF vref_leg vref_series 10
VCMP vref_mid vref_series dc 0 trrandom(2 {hold} 0 {sigma_cmp} 0)

* Vref's own noise, white through the pole that the noise run finds
EVREF vref vref_mid ref_noise 0 1
VREFN ref_white 0 dc 0 trrandom(2 {hold} 0 {sigma_ref} 0)
RREFN ref_white ref_noise 1k
CREFN ref_noise 0 {1/(6.283185307*1k*ref_corner)}

* each charge leg's own current noise
INA 0 ich_a dc 0 trrandom(2 {hold} 0 {sigma_leg} 0)
INB 0 ich_b dc 0 trrandom(2 {hold} 0 {sigma_leg} 0)

* noise copy for the sizes: bias, a ladder with quiet mirror gates, comparator A
* at its trip point against a quiet Vref, and leg A into a fixed drain
XNBIAS vdd 0 en_fixed nvbn nvbc bias
XQLADDER vdd 0 en_fixed nvbn nvbc trim6 trim5 trim4 trim3 trim2 trim1 trim0 qvref qleg_a qleg_b ladder
CQGATE xqladder.vbpl 0 1
CQCASC xqladder.vpcl 0 1
XCMPA vdd 0 en_fixed nvbn nvbc ramp quiet_ref out_a 0 comparator
XCMPZ vdd 0 en_fixed nvbn nvbc quiet_ref quiet_ref out_z vdd comparator
RGNA xcmpa.gn gn_level 1e9 noisy=0
RG2A xcmpa.g2 g2_level 1e9 noisy=0
VGN gn_level 0 0.3
VG2 g2_level 0 0.4
CLA out_a 0 5f
CLZ out_z 0 5f
VRAMP ramp 0 0.3 ac 1
VQUIET quiet_ref 0 0.3
VQCHA qleg_a qdrain_a 0.15
RQCHA qdrain_a 0 1
HQCHA leg_current 0 VQCHA 1
VQCHB qleg_b qdrain_b 0.15
RQCHB qdrain_b 0 1

.nodeset v(nvbn)=0.3

.control
set num_threads=1
set norefvalue

* comparator A of the noise copy at its trip point
op
let vref_op = v(qvref)
let leg_op = i(vqcha)
set vref_s = "$&vref_op"
set leg_s = "$&leg_op"
alter vquiet dc = $vref_s
op
let gn_op = v(xcmpz.gn)
let g2_op = v(xcmpz.g2)
set gn_s = "$&gn_op"
set g2_s = "$&g2_op"
alter vgn dc = $gn_s
alter vg2 dc = $g2_s
let sweep_low = vref_op - 10m
let sweep_high = vref_op + 10m
dc vramp $&sweep_low $&sweep_high 0.05m
meas dc trip when v(xcmpa.d2)=$gn_s
set trip_v = "$&trip"
alter vramp dc = $trip_v

* quiet run for the period, the decision time and R_x
save v(clk) v(vdd) v(vref) v(xcore.rst_a) v(xcore.sense_a) v(xcore.top_a) v(xcore.xcmpa_outb)
tran 0.5n 1.6u
let half_vdd = 0.5*v(vdd)[0]
meas tran release_a when v(xcore.rst_a)=$&half_vdd fall=3
meas tran crossing when v(xcore.sense_a)=v(vref) rise=1 td=$&release_a
meas tran decision when v(xcore.xcmpa_outb)=$&half_vdd fall=1 td=$&crossing
meas tran edge_1 when v(clk)=$&half_vdd rise=1 td=$&release_a
meas tran edge_2 when v(clk)=$&half_vdd rise=2 td=$&release_a
meas tran sense_at find v(xcore.sense_a) at=$&crossing
meas tran top_at find v(xcore.top_a) at=$&crossing
let period = edge_2 - edge_1
let window = decision - crossing
let rx_drop = sense_at - top_at
set period_s = "$&period"
set window_s = "$&window"
set rx_drop_s = "$&rx_drop"

* drop the saved list, which would leave the noise runs empty
reset
alter vquiet dc = $vref_s
alter vgn dc = $gn_s
alter vg2 dc = $g2_s
alter vramp dc = $trip_v

* comparator input noise through the one pole of its decision time, as the
* white density that gives the same variance, plus 4kT R_x
noise v(xcmpa.d2) vramp dec 20 20k 10g
setplot noise1
let weight = 1/(1 + (2*pi*frequency*$window_s)^2)
let cmp_sq = vecmax(integ(inoise_spectrum^2*weight))
let kt = 1.380649e-23*398.15
let rx = $rx_drop_s/$leg_s
let cmp_density_sq = 4*$window_s*cmp_sq + 4*kt*rx
set cmp_density_sq_s = "$&cmp_density_sq"

* Vref's own noise, its plateau at 500 kHz (point 28 at 20 a decade from
* 20 kHz) and the frequency where it has fallen by 3 dB
noise v(qvref) vdd dec 20 20k 10g
setplot noise3
let plateau = onoise_spectrum[28]
let point = 28
dowhile onoise_spectrum[point] > plateau/sqrt(2)
  let point = point + 1
end
let corner_hz = frequency[point]
set plateau_s = "$&plateau"
set corner_s = "$&corner_hz"

* charge leg's own current noise at 1 MHz (point 34)
noise v(leg_current) vdd dec 20 20k 10g
setplot noise5
let leg_density = onoise_spectrum[34]
set leg_density_s = "$&leg_density"

* White sources held for 2.5 ns have a one-sided density of 2 sigma^2 hold. A
* hold of 1 ns set a breakpoint every ns and ran six times slower, and 2.5 ns
* lowers the noise through a 15 ns pole by only about 3% in RMS.
let hold_time = 2.5n
let sigma_cmp_v = sqrt($cmp_density_sq_s/(2*hold_time))
let sigma_ref_v = $plateau_s/sqrt(2*hold_time)
let sigma_leg_a = $leg_density_s/sqrt(2*hold_time)
let cmp_nv = sqrt($cmp_density_sq_s)*1e9
let ref_nv = $plateau_s*1e9
let ref_corner_mhz = $corner_s*1e-6
let leg_pa = $leg_density_s*1e12
let decision_ns = $window_s*1e9
let quiet_period_ns = $period_s*1e9
print cmp_nv ref_nv ref_corner_mhz leg_pa decision_ns quiet_period_ns
set sigma_cmp_s = "$&sigma_cmp_v"
set sigma_ref_s = "$&sigma_ref_v"
set sigma_leg_s = "$&sigma_leg_a"

* noisy run, 120 periods after 1 us and two to spare, with trrandom drawing
* from the run's own seed
let stop = 1u + 122*$period_s
set stop_s = "$&stop"
set hold_s = "$&hold_time"
alterparam hold = $hold_s
alterparam sigma_cmp = $sigma_cmp_s
alterparam sigma_ref = $sigma_ref_s
alterparam sigma_leg = $sigma_leg_s
alterparam ref_corner = $corner_s
reset
tran 0.5n $stop_s
* 15 digits, because steps after a breakpoint print as repeated times at 10
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata jitter_check_clk.txt v(clk)
.endc
.end
