* pocket-tick trimmed reference ladder

.subckt ladder VDD VSS EN VBN VBC TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VREF ICH_A ICH_B

* sink from VBN, eight bias units at 2 I, outside the bias loop; the legs' gates hold
* about 4 pF, and the diode needs this current to settle them before the ready delay ends
XMSKa SNK VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSKb SNK VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSKc SNK VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSKd SNK VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSKe SNK VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSKf SNK VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSKg SNK VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSKh SNK VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode holds the sink's drain against the supply; its L = 2u body leaks even with
* VBC at VSS, so a short switch on EN cuts it from VBPL in power-down
XMSKK SKC VBC SNK VSS sg13_lv_nmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMSKN VBPL EN SKC VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* local PMOS diode at a higher current density than the legs; its absolute ratio to
* the legs does not enter the half-period, only the legs' ratio to each other
XMPDa DPD VBPL VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPDb DPD VBPL VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPDC VBPL VPCL DPD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=2.72p ps=10.72u pd=10.72u

* every leg unit is 4u/8u, four times the area of the first 2u/4u unit at the same
* gm/ID, which halves the legs' current mismatch; the long L holds the legs' ratio
* while the charge legs' drains ramp

* Vref leg, four units, I_ref = 2 x sink current
XMRa DR VBPL VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRb DR VBPL VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRc DR VBPL VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRd DR VBPL VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRK VREF VPCL DR VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=2.72p ps=10.72u pd=10.72u

* charge legs, same units as the Vref leg so that the current cancels
* Every leg is cascoded from VPCL, because the Vref leg sits at Vref while the
* charge legs ramp, and their ratio moved 0.17% from 1.08 to 1.32 V
XMAa DA VBPL VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAb DA VBPL VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAc DA VBPL VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAd DA VBPL VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAK ICH_A VPCL DA VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=2.72p ps=10.72u pd=10.72u
XMBa DB VBPL VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBb DB VBPL VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBc DB VBPL VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBd DB VBPL VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBK ICH_B VPCL DB VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=2.72p ps=10.72u pd=10.72u

* cascode gate: a narrow PMOS diode on one cascoded VBN unit
XMWS WSK VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMWC VPCL VBC WSK VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMWP VPCL VPCL SWP VDD sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cut the diode in power-down, where VPCL is held at VSS
XMWE SWP ENB VDD VDD sg13_lv_pmos w=0.5u l=0.18u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down clamp
XMCL VBPL EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cascode gate to VSS, so no drain between a leg and its cascode floats
XMCW VPCL ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* string: R0, then segments 6 to 0 toward VSS; R_s is 44.5 kOhm at code 0
* R0 is one piece, so that R_x's contacts alone set the tc of R_s - R_x against the
* comparator delay's drift; see the design notes
* Ru = 237.5 Ohm is 0.53% of R_s at code 0; segments 0 to 3 share one length, so
* their contact share and temperature coefficient match
XR0 VREF N6 VSS rppd w=0.5u l=86.85u
XRS6 N6 A6 VSS rppd w=0.5u l=29.31u
XRS5 N5 A5 VSS rppd w=0.5u l=14.52u
XRS4 N4 A4 VSS rppd w=0.5u l=7.125u
XRS3 N3 A3 VSS rppd w=0.5u l=3.425u
XRS2 N2 A2 VSS rppd w=1u l=3.405u
XRS1 N1 A1 VSS rppd w=2u l=3.395u
XRS0 N0 A0 VSS rppd w=4u l=3.39u

* trim switches: each segment has a shorting switch and an always-on copy in series,
* so every code step is one segment and 7 R_on stays a constant. 32u/0.13u is 30 Ohm
* at ss, -40 C, 1.08 V with its source at 0.1 V. Every switch is off in power-down,
* because each 32u gate leaks 14 nA at ff, 125 C.
XMON6 A6 EN N5 VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMSH6 N6 TB6 N5 VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMON5 A5 EN N4 VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMSH5 N5 TB5 N4 VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMON4 A4 EN N3 VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMSH4 N4 TB4 N3 VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMON3 A3 EN N2 VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMSH3 N3 TB3 N2 VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMON2 A2 EN N1 VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMSH2 N2 TB2 N1 VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMON1 A1 EN N0 VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMSH1 N1 TB1 N0 VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMON0 A0 EN VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMSH0 N0 TB0 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* trim input gates: a set bit opens its shorting switch, and power-down opens all
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.18u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTP6 TM6 TRIM[6] VDD VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTQ6 TB6 ENB TM6 VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTN6 TB6 TRIM[6] VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTM6 TB6 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTP5 TM5 TRIM[5] VDD VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTQ5 TB5 ENB TM5 VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTN5 TB5 TRIM[5] VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTM5 TB5 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTP4 TM4 TRIM[4] VDD VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTQ4 TB4 ENB TM4 VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTN4 TB4 TRIM[4] VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTM4 TB4 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTP3 TM3 TRIM[3] VDD VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTQ3 TB3 ENB TM3 VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTN3 TB3 TRIM[3] VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTM3 TB3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTP2 TM2 TRIM[2] VDD VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTQ2 TB2 ENB TM2 VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTN2 TB2 TRIM[2] VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTM2 TB2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTP1 TM1 TRIM[1] VDD VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTQ1 TB1 ENB TM1 VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTN1 TB1 TRIM[1] VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTM1 TB1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTP0 TM0 TRIM[0] VDD VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTQ0 TB0 ENB TM0 VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMTN0 TB0 TRIM[0] VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTM0 TB0 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* Vref filter, 0.5 pF against the mirror's noise in R_s
XCREF VREF VSS cap_cmim w=18.2u l=18.2u

* estimated wire load
CW1 VBPL VSS 15f
CW2 VREF VSS 10f
CW3 ICH_A VSS 8f
CW4 ICH_B VSS 8f
.ends ladder
