* pocket-tick oscillator core

.include comparator.sp
.include latch.sp

.subckt core VDD VSS EN VBN VBC VREF ICH_A ICH_B CLK ENI

* comparators
XCMPA VDD VSS ENI VBN VBC SENSE_A VREF SET AZ_A comparator
XCMPB VDD VSS ENI VBN VBC SENSE_B VREF RST AZ_B comparator

* latch and drivers
XLAT VDD VSS EN VBN SET RST CLK ENI CHG_A DMP_A RST_A CHG_B DMP_B RST_B AZ_A AZ_B latch

* steering, make-before-break from the latch, so no charge leg floats
XMCA SENSE_A CHG_A ICH_A VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDA ICH_A DMP_A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB SENSE_B CHG_B ICH_B VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDB ICH_B DMP_B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* R_x under each sense node: t_half = (R_s - R_x) C_t, which widens the trim span.
* 33 kOhm puts code 0 above 4.8 MHz at slow and code 127 below 3.2 MHz at fast.
* Each is 36 segments, so its contacts (-950 ppm/K, 15% of R_x) set the coefficient of
* R_s - R_x against the zeroed comparator's shorter delay drift


XRXA0 SENSE_A RXA1 VSS rppd w=0.5u l=1.52u
XRXA1 RXA1 RXA2 VSS rppd w=0.5u l=1.52u
XRXA2 RXA2 RXA3 VSS rppd w=0.5u l=1.52u
XRXA3 RXA3 RXA4 VSS rppd w=0.5u l=1.52u
XRXA4 RXA4 RXA5 VSS rppd w=0.5u l=1.52u
XRXA5 RXA5 RXA6 VSS rppd w=0.5u l=1.52u
XRXA6 RXA6 RXA7 VSS rppd w=0.5u l=1.52u
XRXA7 RXA7 RXA8 VSS rppd w=0.5u l=1.52u
XRXA8 RXA8 RXA9 VSS rppd w=0.5u l=1.52u
XRXA9 RXA9 RXA10 VSS rppd w=0.5u l=1.52u
XRXA10 RXA10 RXA11 VSS rppd w=0.5u l=1.52u
XRXA11 RXA11 RXA12 VSS rppd w=0.5u l=1.52u
XRXA12 RXA12 RXA13 VSS rppd w=0.5u l=1.52u
XRXA13 RXA13 RXA14 VSS rppd w=0.5u l=1.52u
XRXA14 RXA14 RXA15 VSS rppd w=0.5u l=1.52u
XRXA15 RXA15 RXA16 VSS rppd w=0.5u l=1.52u
XRXA16 RXA16 RXA17 VSS rppd w=0.5u l=1.52u
XRXA17 RXA17 RXA18 VSS rppd w=0.5u l=1.52u
XRXA18 RXA18 RXA19 VSS rppd w=0.5u l=1.52u
XRXA19 RXA19 RXA20 VSS rppd w=0.5u l=1.52u
XRXA20 RXA20 RXA21 VSS rppd w=0.5u l=1.52u
XRXA21 RXA21 RXA22 VSS rppd w=0.5u l=1.52u
XRXA22 RXA22 RXA23 VSS rppd w=0.5u l=1.52u
XRXA23 RXA23 RXA24 VSS rppd w=0.5u l=1.52u
XRXA24 RXA24 RXA25 VSS rppd w=0.5u l=1.52u
XRXA25 RXA25 RXA26 VSS rppd w=0.5u l=1.52u
XRXA26 RXA26 RXA27 VSS rppd w=0.5u l=1.52u
XRXA27 RXA27 RXA28 VSS rppd w=0.5u l=1.52u
XRXA28 RXA28 RXA29 VSS rppd w=0.5u l=1.52u
XRXA29 RXA29 RXA30 VSS rppd w=0.5u l=1.52u
XRXA30 RXA30 RXA31 VSS rppd w=0.5u l=1.52u
XRXA31 RXA31 RXA32 VSS rppd w=0.5u l=1.52u
XRXA32 RXA32 RXA33 VSS rppd w=0.5u l=1.52u
XRXA33 RXA33 RXA34 VSS rppd w=0.5u l=1.52u
XRXA34 RXA34 RXA35 VSS rppd w=0.5u l=1.52u
XRXA35 RXA35 TOP_A VSS rppd w=0.5u l=1.52u
XRXB0 SENSE_B RXB1 VSS rppd w=0.5u l=1.52u
XRXB1 RXB1 RXB2 VSS rppd w=0.5u l=1.52u
XRXB2 RXB2 RXB3 VSS rppd w=0.5u l=1.52u
XRXB3 RXB3 RXB4 VSS rppd w=0.5u l=1.52u
XRXB4 RXB4 RXB5 VSS rppd w=0.5u l=1.52u
XRXB5 RXB5 RXB6 VSS rppd w=0.5u l=1.52u
XRXB6 RXB6 RXB7 VSS rppd w=0.5u l=1.52u
XRXB7 RXB7 RXB8 VSS rppd w=0.5u l=1.52u
XRXB8 RXB8 RXB9 VSS rppd w=0.5u l=1.52u
XRXB9 RXB9 RXB10 VSS rppd w=0.5u l=1.52u
XRXB10 RXB10 RXB11 VSS rppd w=0.5u l=1.52u
XRXB11 RXB11 RXB12 VSS rppd w=0.5u l=1.52u
XRXB12 RXB12 RXB13 VSS rppd w=0.5u l=1.52u
XRXB13 RXB13 RXB14 VSS rppd w=0.5u l=1.52u
XRXB14 RXB14 RXB15 VSS rppd w=0.5u l=1.52u
XRXB15 RXB15 RXB16 VSS rppd w=0.5u l=1.52u
XRXB16 RXB16 RXB17 VSS rppd w=0.5u l=1.52u
XRXB17 RXB17 RXB18 VSS rppd w=0.5u l=1.52u
XRXB18 RXB18 RXB19 VSS rppd w=0.5u l=1.52u
XRXB19 RXB19 RXB20 VSS rppd w=0.5u l=1.52u
XRXB20 RXB20 RXB21 VSS rppd w=0.5u l=1.52u
XRXB21 RXB21 RXB22 VSS rppd w=0.5u l=1.52u
XRXB22 RXB22 RXB23 VSS rppd w=0.5u l=1.52u
XRXB23 RXB23 RXB24 VSS rppd w=0.5u l=1.52u
XRXB24 RXB24 RXB25 VSS rppd w=0.5u l=1.52u
XRXB25 RXB25 RXB26 VSS rppd w=0.5u l=1.52u
XRXB26 RXB26 RXB27 VSS rppd w=0.5u l=1.52u
XRXB27 RXB27 RXB28 VSS rppd w=0.5u l=1.52u
XRXB28 RXB28 RXB29 VSS rppd w=0.5u l=1.52u
XRXB29 RXB29 RXB30 VSS rppd w=0.5u l=1.52u
XRXB30 RXB30 RXB31 VSS rppd w=0.5u l=1.52u
XRXB31 RXB31 RXB32 VSS rppd w=0.5u l=1.52u
XRXB32 RXB32 RXB33 VSS rppd w=0.5u l=1.52u
XRXB33 RXB33 RXB34 VSS rppd w=0.5u l=1.52u
XRXB34 RXB34 RXB35 VSS rppd w=0.5u l=1.52u
XRXB35 RXB35 TOP_B VSS rppd w=0.5u l=1.52u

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
