* pocket-tick period jitter estimate from noise analysis

.include ../circuits/pocket_tick.sp
.param vdd=1.2

* supply and 1.2 V drivers through 1 kOhm, code 64
VDD vdd 0 {vdd} ac 1
VEN en_drive 0 {vdd}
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

* bias and ladder with both ramp comparators on VREF, at the crossing
XBIAS vdd 0 en vbn vbc bias
XLADDER vdd 0 en vbn vbc trim6 trim5 trim4 trim3 trim2 trim1 trim0 vref ich_a ich_b ladder
XCMPA vdd 0 en vbn vbc ramp vref out_a comparator
XCMPB vdd 0 en vbn vbc vref vref out_b comparator
CLA out_a 0 5f
CLB out_b 0 5f

* ramp node held at the trip point; charge leg A read as a voltage, leg B into its cap
VRAMP ramp 0 0.3 ac 1
VCHA ich_a sense_a 0.15
HCHA charge_noise 0 VCHA 1meg
RCHA sense_a 0 1
RCHB ich_b 0 30k

* rppd check: 10 kOhm fed by 1 uA, whose thermal noise must show
XRTEST rtest 0 0 rppd w=0.5u l=19.3u
ITEST 0 rtest 1u

.nodeset v(vbn)=0.3

.control
set num_threads=1
set norefvalue

* put comparator A at its trip point
op
let vref_op = v(vref)
let ich_op = i(vcha)
let r_test = v(rtest)/1u
set r_test_s = "$&r_test"
set vref_v = "$&vref_op"
set ich_v = "$&ich_op"
let sweep_low = vref_op - 10m
let sweep_high = vref_op + 10m
dc vramp $&sweep_low $&sweep_high 0.05m
meas dc trip when v(xcmpa.outb)=0.6
let trip_low = trip - 0.1m
let trip_high = trip + 0.1m
meas dc gain_lo find v(xcmpa.outb) when v(ramp)=trip_low
meas dc gain_hi find v(xcmpa.outb) when v(ramp)=trip_high
let cmp_gain = abs(gain_hi - gain_lo)/0.2m
set trip_v = "$&trip"
set gain_v = "$&cmp_gain"
alter vramp dc = $trip_v

* comparator: output noise at its decision node over its DC gain
noise v(xcmpa.outb) vramp dec 20 100k 10g
setplot noise2
let v_comp = onoise_total/$gain_v
set v_comp_s = "$&v_comp"

* Vref noise from the mirror and R_s, above 100 kHz
noise v(vref) vdd dec 20 100k 10g
setplot noise4
let v_ref = onoise_total
set v_ref_s = "$&v_ref"

* charge current noise up to 1/(2 t_half), integrated on C_t over a half-period
noise v(charge_noise) vdd dec 20 100k 4meg
setplot noise6
let v_charge = onoise_total/1meg*125n/4.13p
set v_charge_s = "$&v_charge"

* rppd thermal noise density at 1 MHz against 4kTR
noise v(rtest) vdd lin 1 1meg 1meg
setplot noise7
let rppd_noise = mean(onoise_spectrum)
set rppd_s = "$&rppd_noise"

* combine at 125 C: each crossing adds its noise over the ramp slope, a period has two.
* C_t = 4.13 pF and R_x = 33.4 kOhm are the core's effective values at typical.
let slope = $ich_v/4.13p
let v_ktc = sqrt(1.380649e-23*398.15/4.13p)
let total = $v_comp_s^2 + $v_ref_s^2 + $v_charge_s^2 + v_ktc^2
let t_ramp = ($vref_v - $ich_v*33.4k)/slope
let period = 2*(t_ramp + 10n)
let period_jitter_pct = sqrt(2*total)/slope/period*100
let comparator_share_pct = $v_comp_s^2/total*100
let vref_share_pct = $v_ref_s^2/total*100
let charge_share_pct = $v_charge_s^2/total*100
let reset_share_pct = v_ktc^2/total*100
let comparator_gain = $gain_v
let rppd_noise_ratio = $rppd_s^2/(4*1.380649e-23*398.15*$r_test_s)
print period_jitter_pct comparator_share_pct vref_share_pct charge_share_pct reset_share_pct comparator_gain rppd_noise_ratio
.endc
.end
