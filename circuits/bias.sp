* pocket-tick constant-gm bias

.subckt bias VDD VSS EN VBN VBC

* beta multiplier core, K = 4
* M1 is four 2u/2u units at gm/ID 18 (nmos_tt_27, L = 2u), so every VBN sink
* elsewhere is one unit at I/4
XM1a VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1b VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1c VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1d VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* M2 is K = 4 times M1; 16 units
XM2a DM2 VBN SRC VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM2b DM2 VBN SRC VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM2c DM2 VBN SRC VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM2d DM2 VBN SRC VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* cascode on M2 holds its drain off the supply; its L = 2u body leaks 155 nA at ff,
* 125 C even with VBC at VSS, so a short switch on EN cuts it from VBP in power-down
XMC2 DC2 VBC DM2 VSS sg13_lv_nmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMCE VBP EN DC2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* R_b sets gm = 1/R_b scale; 3.8 uA per branch at tt, 27 C (bias bench)
XRB SRC VSS VSS rppd w=0.5u l=27u
* PMOS mirror at gm/ID 8 (pmos_tt_27, L = 2u), cascoded from VPC on both sides
* M4's drain at VBN alone followed the supply and moved the current 3.6% from
* 1.08 to 1.32 V, so both sides now sit at one drain voltage
XM3 DM3 VBP VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3C VBP VPC DM3 VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 DM4 VBP VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4C VBN VPC DM4 VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS cascode gate: a 1/8 PMOS diode on one VBN unit leaves M3 and M4 0.17 to 0.37 V
XMWN VPC VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMWP VPC VPC SWP VDD sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cut the diode in power-down, where VPC is held at VSS
XMWE SWP ENB VDD VDD sg13_lv_pmos w=0.5u l=0.18u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NMOS cascode gate: one PMOS unit into a 1/4 NMOS diode, 0.44 to 0.65 V over the
* corners; a narrower diode rose to 0.85 V at 125 C and pushed XMC2 into triode
XMVP DMV VBP VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVC VBC VPC DMV VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVN VBC VBC VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* enable inverter
XMIP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* power-down clamps
XMCN VBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCC VBC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCP VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the PMOS cascode gates are pulled to VSS, so the cascodes conduct and no node
* between two off devices floats; a floating one stopped the operating point
XMCQ VPC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up: KICK is precharged high while EN is low and follows VDD on a supply ramp
* through CKICK; VBN discharges it once the loop runs, so the leg then draws nothing
XMPRE KICK EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCKICK VDD KICK cap_cmim w=7u l=7u
XMDIS KICK VBN STK VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMST VBP KICK STK VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* VPC rests near VDD until VBN runs, which would hold the cascodes off, so the kick
* pulls it down too, through its own enable switch: sharing STK with XMST joined VBP
* to the clamped VPC in power-down
XMSQ VPC KICK STQ VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF STQ EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSE STK EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VBN decoupling, about 1 pF: each of the core's edges moved the unit current by
* about 3% for a few ns through its couplings to VBN
XCVBN VBN VSS cap_cmim w=26u l=26u

* estimated wire load
CW1 VBN VSS 10f
CW2 VBP VSS 8f
CW3 KICK VSS 2f
CW4 VBC VSS 10f
CW5 VPC VSS 5f
.ends bias
