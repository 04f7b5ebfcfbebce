* pocket-tick period jitter from noise analysis

.include ../circuits/pocket_tick.sp

* each corner at the code that it trims to, picked by its supply; 45, 23 and 73
* are the trim bench's codes, typed in because a deck cannot run the search, so
* they must follow it
.param code = {vdd < 1.14 ? 23 : (vdd > 1.26 ? 73 : 45)}
.param b6 = {floor(code/64)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}

* timing of the running circuit, set by the control block from the transient
.param t_ramp=100n t_window=15n t_half=125n c_t=4p r_x=33k

* the noise network is fed only for the noise runs, because its delay lines
* set breakpoints that stall the transient
.param network=0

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

* whole circuit with the drawn core, charge leg A through an ammeter
XBIAS vdd 0 eni vbn vbc bias
XLADDER vdd 0 eni vbn vbc trim6 trim5 trim4 trim3 trim2 trim1 trim0 vref ich_leg ich_b ladder
VICHA ich_leg ich_a 0
XCORE vdd 0 en vbn vbc vref ich_a ich_b clk eni core
CLOAD clk 0 100f

* Noise copy of the bias and ladder, with the charge legs read as currents
* into fixed drains. Comparator A compares, at its trip point against a quiet
* Vref, so that Vref's noise is not counted again as the comparator's. Its held
* gates GN and G2 rest through noiseless 1 GOhm at the levels where comparator Z,
* zeroing on the same quiet Vref, holds them; Z's own noise on GN and G2 is the
* sample that each zeroing window stores.
XNBIAS vdd 0 en_fixed nvbn nvbc bias
XNLADDER vdd 0 en_fixed nvbn nvbc trim6 trim5 trim4 trim3 trim2 trim1 trim0 nvref leg_a leg_b ladder
XCMPA vdd 0 en_fixed nvbn nvbc ramp quiet_ref out_a 0 comparator
XCMPB vdd 0 en_fixed nvbn nvbc nvref nvref out_b vdd comparator
XCMPZ vdd 0 en_fixed nvbn nvbc quiet_ref quiet_ref out_z vdd comparator
RGNA xcmpa.gn gn_level 1e9 noisy=0
RG2A xcmpa.g2 g2_level 1e9 noisy=0
VGN gn_level 0 0.3
VG2 g2_level 0 0.4
CLA out_a 0 5f
CLB out_b 0 5f
CLZ out_z 0 5f
VRAMP ramp 0 0.3 ac 1
VQUIET quiet_ref 0 0.3
VCHA leg_a drain_a 0.15
RCHA drain_a 0 1
VCHB leg_b drain_b 0.15
RCHB drain_b 0 1

* Quiet copy of the ladder. 1 F on its own mirror and cascode gates shorts the
* noise that the legs share, so only each leg's own noise and the string's remain.
XQLADDER vdd 0 en_fixed nvbn nvbc trim6 trim5 trim4 trim3 trim2 trim1 trim0 qvref qleg_a qleg_b ladder
CQGATE xqladder.vbpl 0 1
CQCASC xqladder.vpcl 0 1
VQCHA qleg_a qdrain_a 0.15
RQCHA qdrain_a 0 1
VQCHB qleg_b qdrain_b 0.15
RQCHB qdrain_b 0 1

* Noiseless network for the period error. Each comparator sees Vref less
* R_x i_ch and the charge that i_ch puts on C_t over the ramp,
* (q(t) - q(t - t_ramp)) / C_t. The inputs are AC-coupled, so every node of
* the network sits at 0 V.

* inputs from the noise copy
BVR vref_dc 0 V={network}*v(nvref)
CVR vref_dc vref_ac 1m
RVR vref_ac 0 1meg noisy=0
BIA ia_dc 0 V={network}*i(vcha)
CIA ia_dc ia_ac 1m
RIA ia_ac 0 1meg noisy=0
BIB ib_dc 0 V={network}*i(vchb)
CIB ib_dc ib_ac 1m
RIB ib_ac 0 1meg noisy=0

* inputs from the quiet copy
BQVR qvref_dc 0 V={network}*v(qvref)
CQVR qvref_dc qvref_ac 1m
RQVR qvref_ac 0 1meg noisy=0
BQIA qia_dc 0 V={network}*i(vqcha)
CQIA qia_dc qia_ac 1m
RQIA qia_ac 0 1meg noisy=0
BQIB qib_dc 0 V={network}*i(vqchb)
CQIB qib_dc qib_ac 1m
RQIB qib_ac 0 1meg noisy=0

* sense voltages of the noise copy
BQA 0 qa I=v(ia_ac)
CQA qa 0 {c_t}
RQA qa 0 1e8 noisy=0
EQA qa_in 0 qa 0 1
TQA qa_in 0 qa_late 0 z0=1k td={t_ramp}
RQAT qa_late 0 1k noisy=0
BQB 0 qb I=v(ib_ac)
CQB qb 0 {c_t}
RQB qb 0 1e8 noisy=0
EQB qb_in 0 qb 0 1
TQB qb_in 0 qb_late 0 z0=1k td={t_ramp}
RQBT qb_late 0 1k noisy=0
BSA sense_a 0 V={r_x}*v(ia_ac) + v(qa) - v(qa_late)
BSB sense_b 0 V={r_x}*v(ib_ac) + v(qb) - v(qb_late)

* sense voltages of the quiet copy
BQQA 0 qqa I=v(qia_ac)
CQQA qqa 0 {c_t}
RQQA qqa 0 1e8 noisy=0
EQQA qqa_in 0 qqa 0 1
TQQA qqa_in 0 qqa_late 0 z0=1k td={t_ramp}
RQQAT qqa_late 0 1k noisy=0
BQQB 0 qqb I=v(qib_ac)
CQQB qqb 0 {c_t}
RQQB qqb 0 1e8 noisy=0
EQQB qqb_in 0 qqb 0 1
TQQB qqb_in 0 qqb_late 0 z0=1k td={t_ramp}
RQQBT qqb_late 0 1k noisy=0
BQSA qsense_a 0 V={r_x}*v(qia_ac) + v(qqa) - v(qqa_late)
BQSB qsense_b 0 V={r_x}*v(qib_ac) + v(qqb) - v(qqb_late)

* A period holds crossing A and crossing B half a period earlier, and both
* compare against Vref. The delay line doubles Vref's low-frequency noise,
* adds the part above 1/period as the root of 2, and lets the bias noise that
* Vref and i_ch share cancel as it does in the oscillator.

* Vref and charge current together
BEA all_a 0 V=v(vref_ac) - v(sense_a)
BEB all_b 0 V=v(vref_ac) - v(sense_b)
TPALL all_b 0 all_b_late 0 z0=1k td={t_half}
RPALL all_b_late 0 1k noisy=0
BPALL all_p 0 V=v(all_a) + v(all_b_late)

* Vref alone, quiet copy
EREF ref_b 0 qvref_ac 0 1
TPREF ref_b 0 ref_b_late 0 z0=1k td={t_half}
RPREF ref_b_late 0 1k noisy=0
BPREF ref_p 0 V=v(qvref_ac) + v(ref_b_late)

* charge current alone, quiet copy
ECHB chg_b 0 qsense_b 0 -1
TPCHG chg_b 0 chg_b_late 0 z0=1k td={t_half}
RPCHG chg_b_late 0 1k noisy=0
BPCHG chg_p 0 V=-v(qsense_a) + v(chg_b_late)

* The comparator acts as one pole until it decides, and the crossing reaches
* its threshold about one time constant later, so each period error is
* low-passed with a time constant equal to the decision time.
BWALL 0 err_all I=v(all_p)*1e-3
RWALL err_all 0 1k noisy=0
CWALL err_all 0 {t_window/1k}
BWREF 0 err_ref I=v(ref_p)*1e-3
RWREF err_ref 0 1k noisy=0
CWREF err_ref 0 {t_window/1k}
BWCHG 0 err_chg I=v(chg_p)*1e-3
RWCHG err_chg 0 1k noisy=0
CWCHG err_chg 0 {t_window/1k}

* rppd check: 10 kOhm fed by 1 uA, whose thermal noise must show
XRTEST rtest 0 0 rppd w=0.5u l=19.3u
ITEST 0 rtest 1u

.nodeset v(nvbn)=0.3

.control
set num_threads=1
set norefvalue

* put comparator A of the noise copy at its trip point
op
let r_test = v(rtest)/1u
set r_test_s = "$&r_test"
let vref_op = v(nvref)
set vref_s = "$&vref_op"
alter vquiet dc = $vref_s
op
let gn_op = v(xcmpz.gn)
let g2_op = v(xcmpz.g2)
set gn_s = "$&gn_op"
set g2_s = "$&g2_op"
alter vgn dc = $gn_s
alter vg2 dc = $g2_s

* G2 is held, so the trip is where D2 comes back to its zeroing level, which the
* zeroing loop sets equal to GN; the first stage's gain comes from the same sweep
let sweep_low = v(nvref) - 10m
let sweep_high = v(nvref) + 10m
dc vramp $&sweep_low $&sweep_high 0.05m
meas dc trip when v(xcmpa.d2)=$gn_s
let trip_low = trip - 0.5m
let trip_high = trip + 0.5m
meas dc d2_low find v(xcmpa.d2) at=$&trip_low
meas dc d2_high find v(xcmpa.d2) at=$&trip_high
let stage_gain = (d2_high - d2_low)/1m
set stage_gain_s = "$&stage_gain"
set trip_v = "$&trip"
alter vramp dc = $trip_v

* Running circuit, ramp A after its third release. xcmpa_outb is the drawn
* core's name for comparator A's second-stage output.
save v(clk) v(vdd) v(vref) v(xcore.rst_a) v(xcore.rst_b) v(xcore.sense_a) v(xcore.top_a) v(xcore.xcmpa_outb) i(vicha)
tran 0.5n 1.6u
let half_vdd = 0.5*v(vdd)[0]
meas tran release_a when v(xcore.rst_a)=$&half_vdd fall=3
meas tran release_b when v(xcore.rst_b)=$&half_vdd fall=1 td=$&release_a
meas tran crossing when v(xcore.sense_a)=v(vref) rise=1 td=$&release_a
meas tran decision when v(xcore.xcmpa_outb)=$&half_vdd fall=1 td=$&crossing
meas tran edge_1 when v(clk)=$&half_vdd rise=1 td=$&release_a
meas tran edge_2 when v(clk)=$&half_vdd rise=2 td=$&release_a
let slope_early = crossing - 2n
let slope_late = crossing + 2n
meas tran sense_early find v(xcore.sense_a) at=$&slope_early
meas tran sense_late find v(xcore.sense_a) at=$&slope_late
meas tran charge_current find i(vicha) at=$&crossing
meas tran sense_at find v(xcore.sense_a) at=$&crossing
meas tran top_at find v(xcore.top_a) at=$&crossing
let period = edge_2 - edge_1
let ramp_slope = (sense_late - sense_early)/4n
let ramp_time = crossing - release_a
let window = decision - crossing
let ct_eff = charge_current/ramp_slope
let rx_eff = (sense_at - top_at)/charge_current
let period_ns = period*1e9
let ramp_ns = ramp_time*1e9
let delay_ns = (release_b - crossing)*1e9
let decision_ns = window*1e9
let slope_mv_ns = ramp_slope*1e-6
let ct_pf = ct_eff*1e12
let rx_kohm = rx_eff*1e-3
let charge_ua = charge_current*1e6
print period_ns ramp_ns delay_ns decision_ns slope_mv_ns ct_pf rx_kohm charge_ua
set period_s = "$&period"
set ramp_s = "$&ramp_time"
set window_s = "$&window"
set ct_s = "$&ct_eff"
set rx_s = "$&rx_eff"
set slope_s = "$&ramp_slope"

* noise network with this corner's own timing
let half_period = period/2
set half_s = "$&half_period"
alterparam t_ramp = $ramp_s
alterparam t_window = $window_s
alterparam t_half = $half_s
alterparam c_t = $ct_s
alterparam r_x = $rx_s
alterparam network = 1
reset
alter vquiet dc = $vref_s
alter vgn dc = $gn_s
alter vg2 dc = $g2_s
alter vramp dc = $trip_v

* Comparator noise of the first stage, referred to its input and weighted by
* the one pole of its decision time, not by its whole small-signal bandwidth,
* because it decides long before it settles. Each half-period has its own.
noise v(xcmpa.d2) vramp dec 20 20k 10g
setplot noise1
let weight = 1/(1 + (2*pi*frequency*$window_s)^2)
let cmp_cumulative = integ(inoise_spectrum^2*weight)
let cmp_sq = vecmax(cmp_cumulative)
set cmp_sq_s = "$&cmp_sq"

* Vref and charge current together, then each leg's and the string's own noise
* from the quiet copy. The rest is the shared bias noise that is left after it
* cancels.
noise v(err_all) vdd dec 20 20k 10g
setplot noise4
let v_all = onoise_total
set v_all_s = "$&v_all"
noise v(err_ref) vdd dec 20 20k 10g
setplot noise6
let v_ref = onoise_total
set v_ref_s = "$&v_ref"
noise v(err_chg) vdd dec 20 20k 10g
setplot noise8
let v_chg = onoise_total
set v_chg_s = "$&v_chg"

* rppd thermal noise density at 1 MHz against 4kTR
noise v(rtest) vdd lin 1 1meg 1meg
setplot noise9
let rppd_noise = mean(onoise_spectrum)
set rppd_s = "$&rppd_noise"

* Offset store: the zeroing copy's noise on GN, and on G2 over the first stage's
* gain, integrated over all frequencies, is what a window leaves behind; each
* half-period starts from a fresh sample
noise v(xcmpz.gn) vquiet dec 20 20k 10g
setplot noise12
let gn_store = onoise_total
set gn_store_s = "$&gn_store"
noise v(xcmpz.g2) vquiet dec 20 20k 10g
setplot noise14
let g2_store = onoise_total
set g2_store_s = "$&g2_store"

* each term in % of the period at 125 C, where comparator, offset store, reset and
* R_x noise are independent between the two half-periods
let kt = 1.380649e-23*398.15
let scale = 100/($slope_s*$period_s)
let comparator_pct = sqrt(2*$cmp_sq_s)*scale
let vref_pct = $v_ref_s*scale
let charge_pct = $v_chg_s*scale
let vref_charge_pct = $v_all_s*scale
let bias_pct = sqrt(max(vref_charge_pct^2 - vref_pct^2 - charge_pct^2, 0))
let reset_pct = sqrt(2*kt/$ct_s)*scale
let rx_pct = sqrt(2*4*kt*$rx_s/(4*$window_s))*scale
let store_mv = sqrt($gn_store_s^2 + ($g2_store_s/$stage_gain_s)^2)*1000
let store_pct = sqrt(2)*store_mv*1e-3*scale
let period_jitter_pct = sqrt(comparator_pct^2 + vref_charge_pct^2 + reset_pct^2 + rx_pct^2 + store_pct^2)
let rppd_noise_ratio = $rppd_s^2/(4*kt*$r_test_s)
print stage_gain
print comparator_pct vref_pct charge_pct bias_pct vref_charge_pct reset_pct rx_pct store_mv store_pct period_jitter_pct rppd_noise_ratio
.endc
.end
