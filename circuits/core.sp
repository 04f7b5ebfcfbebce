* pocket-tick oscillator core

.include comparator.sp
.include latch.sp

.subckt core VDD VSS EN VBN VBC VREF ICH_A ICH_B CLK ENI

* comparators
XCMPA VDD VSS ENI VBN VBC SENSE_A VREF SET comparator
XCMPB VDD VSS ENI VBN VBC SENSE_B VREF RST comparator

* latch and drivers
XLAT VDD VSS EN VBN SET RST CLK ENI CHG_A DMP_A RST_A CHG_B DMP_B RST_B latch

* steering, make-before-break from the latch, so no charge leg floats
XMCA SENSE_A CHG_A ICH_A VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDA ICH_A DMP_A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB SENSE_B CHG_B ICH_B VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDB ICH_B DMP_B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* R_x under each sense node: t_half = (R_s - R_x) C_t, which widens the trim span.
* 33.4 kOhm puts code 0 above 4.8 MHz at slow and code 127 below 3.2 MHz at fast.
XRXA SENSE_A TOP_A VSS rppd w=0.5u l=64.7u
XRXB SENSE_B TOP_B VSS rppd w=0.5u l=64.7u

* capacitor reset, on the capacitor itself so that no residue waits on R_x
XMRA TOP_A RST_A VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRB TOP_B RST_B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* timing capacitors, four 1 pF units each; 4 MHz falls near code 50 at typical
XCA1 TOP_A VSS cap_cmim w=25.8u l=25.8u
XCA2 TOP_A VSS cap_cmim w=25.8u l=25.8u
XCA3 TOP_A VSS cap_cmim w=25.8u l=25.8u
XCA4 TOP_A VSS cap_cmim w=25.8u l=25.8u
XCB1 TOP_B VSS cap_cmim w=25.8u l=25.8u
XCB2 TOP_B VSS cap_cmim w=25.8u l=25.8u
XCB3 TOP_B VSS cap_cmim w=25.8u l=25.8u
XCB4 TOP_B VSS cap_cmim w=25.8u l=25.8u

.ends core
