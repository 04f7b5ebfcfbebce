* pocket-tick ramp comparator

.subckt comparator VDD VSS EN VBN VBC INP INN OUT

* local bias: one unit sink from VBN, cascoded, into a PMOS diode
XMSK SNK VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSKC VBPC VBC SNK VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD VBPC VBPC VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, 12 x the diode current; delay about 19 ns extracted at typical, code 50,
* most of it in the drawn D2 and OUTB; a faster second stage loaded D2 more than it
* gained
XMT TAIL VBPC VDD VDD sg13_lv_pmos w=12u l=1u ng=4 as=2.04p ad=2.04p ps=14.04u pd=14.04u

* input pair, 8u/1u each in two fingers, in an n-well of its own tied to TAIL; with no
* body effect the pair keeps its tail in saturation up to Vref hot at 1.08 V
XMIP D1 INP TAIL TAIL sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=2.72p ps=10.72u pd=10.72u
XMIN D2 INN TAIL TAIL sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=2.72p ps=10.72u pd=10.72u

* mirror load, diode on the INP side; 4u/2u, because a 1u/1u load's mismatch set
* most of the offset
XMLD D1 D1 VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=0.68p ad=1.36p ps=6.04u pd=6.04u
XMLO D2 D1 VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=0.68p ad=1.36p ps=6.04u pd=6.04u

* second stage at 4 x the diode current; XMS2 has the load's current density, so the
* balanced first stage leaves no systematic offset
XMS2 OUTB D2 S2 VSS sg13_lv_nmos w=2.67u l=2u as=0.91p ad=0.91p ps=6.02u pd=6.02u
* cut XMS2 from VSS in power-down, where OUTB sits at VDD and its L = 2u body
* leaked 72 nA at ff, 125 C
XMS2E S2 EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2L OUTB VBPC VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output inverter, OUT rises when INP crosses INN; 4 x, because SET and RST run
* 47 fF across the capacitor array to the latch
XMOP OUT OUTB VDD VDD sg13_lv_pmos w=2.4u l=0.18u as=0.82p ad=0.82p ps=5.48u pd=5.48u
XMON OUT OUTB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u

* power-down clamps
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.18u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMCP VBPC EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCN D2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMCO OUTB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends comparator
