* pocket-tick bias start-up and loop gain

.include ../circuits/pocket_tick.sp

* copy 1: EN rises at 10 ns with the supply up
VDD vdd 0 {vdd}
VEN en_drive 0 pwl(0 0 10n 0 10.2n {vdd})
REN en_drive en 1k
VLO code_low 0 0
VHI code_high 0 {vdd}
RT6 code_high trim6 1k
RT5 code_low trim5 1k
RT4 code_low trim4 1k
RT3 code_low trim3 1k
RT2 code_low trim2 1k
RT1 code_low trim1 1k
RT0 code_low trim0 1k
XBIAS vdd 0 eni vbn vbc bias
XLADDER vdd 0 eni vbn vbc trim6 trim5 trim4 trim3 trim2 trim1 trim0 vref ich_a ich_b ladder
XCORE vdd 0 en vbn vbc vref ich_a ich_b clk eni core
CLOAD clk 0 100f

* copy 2: supply ramps from 0 to vdd in 100 ns from 10 ns, EN tied high through 1 kOhm
VRAMP vramp 0 pwl(0 0 10n 0 110n {vdd})
RENR vramp en_ramp 1k
RR6 vramp ramp6 1k
RR5 0 ramp5 1k
RR4 0 ramp4 1k
RR3 0 ramp3 1k
RR2 0 ramp2 1k
RR1 0 ramp1 1k
RR0 0 ramp0 1k
XBIASR vramp 0 enir vbnr vbcr bias
XLADDERR vramp 0 enir vbnr vbcr ramp6 ramp5 ramp4 ramp3 ramp2 ramp1 ramp0 vrefr icha_r ichb_r ladder
XCORER vramp 0 en_ramp vbnr vbcr vrefr icha_r ichb_r clkr enir core
CLOADR clkr 0 100f

* copy 3 for the loop gain and the supply sweep, on its own supply: bias and
* ladder with both comparators on VBN, zeroing on Vref with EN high, so that an
* operating point exists
VDDL vddl 0 {vdd}
RENL vddl en_loop 1k
RL6 vddl triml6 1k
XBIASL vddl 0 en_loop vbnl vbcl bias
XLADDERL vddl 0 en_loop vbnl vbcl triml6 0 0 0 0 0 0 vrefl ichl_a ichl_b ladder
XCMPLA vddl 0 en_loop vbnl vbcl vrefl vrefl outl_a vddl comparator
XCMPLB vddl 0 en_loop vbnl vbcl vrefl vrefl outl_b vddl comparator
RCHLA ichl_a 0 20k
RCHLB ichl_b 0 20k
CLA outl_a 0 5f
CLB outl_b 0 5f

* probes: four units like M1, drains held at their VBN, so each probe carries M1's current
XPa probe vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPb probe vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPc probe vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPd probe vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
EPROBE probe_drive 0 vbn 0 1
VPROBE probe_drive probe 0
XQa prober vbnr 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQb prober vbnr 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQc prober vbnr 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQd prober vbnr 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
EPROBER prober_drive 0 vbnr 0 1
VPROBER prober_drive prober 0
XLa probel vbnl 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLb probel vbnl 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLc probel vbnl 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLd probel vbnl 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
EPROBEL probel_drive 0 vbnl 0 1
VPROBEL probel_drive probel 0

* small-signal current into VBN of copy 3
IINJ 0 vbnl dc 0 ac 1n

.nodeset v(vbnl)=0.3

.control
set num_threads=1
set norefvalue

* settled unit current at this corner, the start-up target
op
let bias_ua = i(vprobel)*1e6
print bias_ua
set bias_target = $&bias_ua
destroy all

* unit current over the supply, as a share of the settled current
dc VDDL 1.08 1.32 0.24
let bias_low_ua = i(vprobel)[0]*1e6
let bias_high_ua = i(vprobel)[1]*1e6
let bias_supply_pct = (bias_high_ua - bias_low_ua)/$bias_target*100
print bias_low_ua bias_high_ua bias_supply_pct
destroy all

* loop gain at 1 kHz from the signed return ratio, T = 1 - i_inj / di(M1)
* The real part keeps the sign, so a loop gain above one reads above one.
ac dec 1 1k 1k
let loop_gain = 1 - 1n/real(i(vprobel))
print loop_gain
destroy all

* start-up from EN and from the supply ramp, both timed from 10 ns
* Time each against the settled current above, so a bias that stays at zero
* or settles elsewhere reads the whole window. The floor fails a loop whose
* own operating point has no current.
save i(vprobe) i(vprober)
tran 0.5n 1.5u
let target = $bias_target*1e-6
if target lt 0.5u
  let target = 1
end
let error_en = abs(i(vprobe)/target - 1)
let error_ramp = abs(i(vprober)/target - 1)

* take the last time outside 2%
let outside_en = error_en gt 0.02
let outside_ramp = error_ramp gt 0.02
let startup_en_ns = (maximum(outside_en*time) - 10n)*1e9
let startup_ramp_ns = (maximum(outside_ramp*time) - 10n)*1e9
let startup_ns = startup_en_ns
if startup_ramp_ns gt startup_en_ns
  let startup_ns = startup_ramp_ns
end
meas tran final_en find i(vprobe) at=1.5u
meas tran final_ramp find i(vprober) at=1.5u
let final_en_ua = final_en*1e6
let final_ramp_ua = final_ramp*1e6
print final_en_ua final_ramp_ua
print startup_en_ns startup_ramp_ns startup_ns
.endc
.end
