* pocket-tick ramp comparator, auto-zeroed

* slow inverter for the switch sequence
.subckt comparator_dly VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends comparator_dly

.subckt comparator VDD VSS EN VBN VBC INP INN OUT AZ

* local bias: one unit sink from VBN, cascoded, into a PMOS diode
XMSK SNK VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSKC VBPC VBC SNK VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD VBPC VBPC VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, 12 x the diode current
XMT TAIL VBPC VDD VDD sg13_lv_pmos w=12u l=1u ng=4 as=2.04p ad=2.04p ps=14.04u pd=14.04u

* input pair, 8u/1u each in two fingers, in an n-well of its own tied to TAIL; with no
* body effect the pair keeps its tail in saturation up to Vref hot at 1.08 V
XMIP D1 GP TAIL TAIL sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=2.72p ps=10.72u pd=10.72u
XMIN D2 GN TAIL TAIL sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=2.72p ps=10.72u pd=10.72u

* mirror load, diode on the GP side
XMLD D1 D1 VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=0.68p ad=1.36p ps=6.04u pd=6.04u
XMLO D2 D1 VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=0.68p ad=1.36p ps=6.04u pd=6.04u

* offset store: while AZ is high GP sits on INN and the first stage is closed in unity
* gain onto CAZ, so GN holds INN plus the offset of the pair and its load
XSP GP S1G INP VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSR GP AZ INN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSF GN AZ D2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
* half-size dummy on GN takes back the feedback switch's channel charge
XSFD GN AZB GN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XCAZ GN VSS cap_cmim w=18.2u l=18.2u

* second stage on D2 through CC, its gate tied to its output while AZ is high, so D2's
* zeroing level becomes the stage's trip point and the load's systematic offset drops out
XCC D2 G2 cap_cmim w=11.5u l=11.5u
XSG G2 AZ OUTB VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMS2 OUTB G2 S2 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cut XMS2 from VSS in power-down, where OUTB sits at VDD
XMS2E S2 EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2L OUTB VBPC VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* switch sequence: GP leaves INP at once when AZ rises, and returns to it two slow
* inverters after AZ falls, so INP and INN are never joined; OUT stays clamped two more
* inverters, until D2 has left its zeroing level
XDL1 VDD VSS AZ AZB comparator_dly
XDL2 VDD VSS AZB AZD1 comparator_dly
XDL3 VDD VSS AZD1 AZD1B comparator_dly
XDL4 VDD VSS AZD1B AZD2 comparator_dly
XMGP1 S1M AZ VDD VDD sg13_lv_pmos w=0.6u l=0.18u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMGP2 S1G AZD1 S1M VDD sg13_lv_pmos w=0.6u l=0.18u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMGN1 S1G AZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMGN2 S1G AZD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMCP1 CLM AZ VDD VDD sg13_lv_pmos w=0.6u l=0.18u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMCP2 CLB AZD2 CLM VDD sg13_lv_pmos w=0.6u l=0.18u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMCN1 CLB AZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMCN2 CLB AZD2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMKP CL CLB VDD VDD sg13_lv_pmos w=0.6u l=0.18u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMKN CL CLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* output NOR, OUT rises when INP crosses INN; wide, because SET and RST run about
* 66 fF across the capacitor array to the latch (extracted)
XMOP1 OM CL VDD VDD sg13_lv_pmos w=3.6u l=0.18u as=1.22p ad=1.22p ps=7.88u pd=7.88u
XMOP2 OUT OUTB OM VDD sg13_lv_pmos w=3.6u l=0.18u as=1.22p ad=1.22p ps=7.88u pd=7.88u
XMON1 OUT OUTB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMON2 OUT CL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* power-down clamps
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.18u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMCP VBPC EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCN D2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
* OUTB and so G2 to VSS, so that XMS2 and XMS2E are both off
XMCO OUTB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

.ends comparator
