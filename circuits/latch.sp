* pocket-tick latch and switch drivers

* logic pull-ups use L = 0.18u, which leaks a third of L = 0.13u at ff, 125 C
.subckt latch_inv VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.18u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends latch_inv

* delay inverter for the make-before-break overlap; the order of CHG and DMP is set
* by the gates, and every ns of overlap adds to the half-period and follows VDD,
* so it is a plain logic inverter
.subckt latch_dly VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.18u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends latch_dly

.subckt latch_nand2 VDD VSS A B Y
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.18u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.18u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMNA Y A MID VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMNB MID B VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
.ends latch_nand2

* switch drivers for the long CHG, DMP and RST lines (30 to 40 fF drawn), 3 x
.subckt latch_drv VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=1.8u l=0.18u as=0.61p ad=0.61p ps=4.28u pd=4.28u
XMN Y A VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u
.ends latch_drv

.subckt latch_drv_nand2 VDD VSS A B Y
XMPA Y A VDD VDD sg13_lv_pmos w=1.8u l=0.18u as=0.61p ad=0.61p ps=4.28u pd=4.28u
XMPB Y B VDD VDD sg13_lv_pmos w=1.8u l=0.18u as=0.61p ad=0.61p ps=4.28u pd=4.28u
XMNA Y A MID VSS sg13_lv_nmos w=1.8u l=0.13u as=0.61p ad=0.61p ps=4.28u pd=4.28u
XMNB MID B VSS VSS sg13_lv_nmos w=1.8u l=0.13u as=0.61p ad=0.61p ps=4.28u pd=4.28u
.ends latch_drv_nand2

.subckt latch_nor2 VDD VSS A B Y
XMPA MID A VDD VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMPB Y B MID VDD sg13_lv_pmos w=1.2u l=0.18u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends latch_nor2

.subckt latch_nor3 VDD VSS A B C Y
XMPA MID1 A VDD VDD sg13_lv_pmos w=1.8u l=0.18u as=0.61p ad=0.61p ps=4.28u pd=4.28u
XMPB MID2 B MID1 VDD sg13_lv_pmos w=1.8u l=0.18u as=0.61p ad=0.61p ps=4.28u pd=4.28u
XMPC Y C MID2 VDD sg13_lv_pmos w=1.8u l=0.18u as=0.61p ad=0.61p ps=4.28u pd=4.28u
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMNC Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends latch_nor3

.subckt latch_window VDD VSS R W
* precharged while R is low, then CW runs down through R_w; W is high until DW
* passes the reading inverter's threshold. R_w C_w follows the rppd and MIM corners
* as the half-period and Vref's settling do, so the window keeps its share of the
* half-period: 48 of 123 ns at typical, code 45, and 39 of 61 ns at code 0, ff MOS,
* bcs passives, -40 C, 1.32 V (extracted)
XMPR DW R VDD VDD sg13_lv_pmos w=0.5u l=0.18u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCW DW VSS cap_cmim w=18.2u l=18.2u
* R_w, 81 kOhm in ten segments
XRW0 DW RW1 VSS rppd w=0.5u l=15.7u
XRW1 RW1 RW2 VSS rppd w=0.5u l=15.7u
XRW2 RW2 RW3 VSS rppd w=0.5u l=15.7u
XRW3 RW3 RW4 VSS rppd w=0.5u l=15.7u
XRW4 RW4 RW5 VSS rppd w=0.5u l=15.7u
XRW5 RW5 RW6 VSS rppd w=0.5u l=15.7u
XRW6 RW6 RW7 VSS rppd w=0.5u l=15.7u
XRW7 RW7 RW8 VSS rppd w=0.5u l=15.7u
XRW8 RW8 RW9 VSS rppd w=0.5u l=15.7u
XRW9 RW9 RWS VSS rppd w=0.5u l=15.7u
* the switch sits under R_w, with its source on VSS, so that it is fully on; a stack
* of two, because R_w holds it at VDD in power-down, where one device leaked 8 nA
* at ff, 125 C, 1.32 V
XMSE RWS R RWM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSE2 RWM R VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP WB DW VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMRN WB DW VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMWP W WB VDD VDD sg13_lv_pmos w=0.6u l=0.18u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMWN W WB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends latch_window

.subckt latch VDD VSS EN VBN SET RST CLK ENI CHG_A DMP_A RST_A CHG_B DMP_B RST_B AZ_A AZ_B

* internal enable: EN rising takes effect at once, and EN low is taken into ENL only
* while Q is high, so ENI falls with Q at the end of a high phase and never glitches
* when EN falls just before SET; XMENC pulls ENLB up with the supply, so ENL powers
* up low
XENR VDD VSS EN QB ENR latch_nor2
XENL VDD VSS ENR ENLB ENTO ENL latch_nor3
XENLB VDD VSS EN ENL ENLB latch_nor2
XMENC VDD ENLB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XENN VDD VSS ENL Q ENIB latch_nor2
XENI VDD VSS ENIB ENI latch_drv

* stop timer: while EN is low and the bias runs, a starved bias unit discharges CT;
* after about 1.5 us, three periods at code 127, ENTO clears ENL and, through
* XMTH and RDY, raises HOLD, which clears Q: two latches, so a stop once begun runs to
* its end. EN low thus stops an oscillator that has stalled in either phase, and with
* EN low ENI high is no operating point, so a bench's first operating point is
* power-down; one at slow, 125 C, 1.08 V had sat enabled and stalled. CT is held high
* while EN is high and low in power-down, so it draws nothing in either.
* the timer's inverters and its precharge switch sit off in power-down, so each is
* a stack of two: single devices took the power-down current at ff, 125 C, 1.32 V
* from 476 to 509 nA (schematic operating point), and L = 0.5u leaked more, not less
XMXP ENX EN VDD VDD sg13_lv_pmos w=0.6u l=0.18u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMXN ENX EN XNM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMXN2 XNM EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTP ENT ENX TPM VDD sg13_lv_pmos w=0.3u l=0.18u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTP2 TPM ENX VDD VDD sg13_lv_pmos w=0.3u l=0.18u as=0.10p ad=0.10p ps=1.28u pd=1.28u
* 0.3u/8u on VBN: about a thirtieth of a unit, so CT runs down in about 1.5 us at ss,
* 125 C (a latch-only deck with VBN at 0.29 V; not run at the other corners)
XMTS ENT VBN TS VSS sg13_lv_nmos w=0.3u l=8u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTE TS ENX VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* CT to VSS in power-down; precharging it there instead, from ENI, let a stop in a low
* phase undo itself, as ENI's first dip recharged CT
XMTD1 ENT ENX TD VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTD2 TD ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCT ENT VSS cap_cmim w=11.5u l=11.5u
XMRP ENTO ENT VDD VDD sg13_lv_pmos w=0.6u l=0.18u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMRN ENTO ENT RNM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMRN2 RNM ENT VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMTH DRDY ENT VDD VDD sg13_lv_pmos w=0.5u l=0.18u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ready delay: a bias unit discharges CRDY, so release waits for the bias current.
* CRDY hangs from VDD, so a supply dip or ramp with EN high re-arms the hold.
XMPRE DRDY ENI VDD VDD sg13_lv_pmos w=0.5u l=0.18u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCRDY VDD DRDY cap_cmim w=18.2u l=18.2u
XMRS DRDY VBN RSX VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRE RSX ENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* read DRDY at a low threshold (0.47 V at slow, 0.31 V at fast, swept with a 0.22u
* PMOS before the drawn row needed 0.3u), because a dip to
* 0.25 V lifts DRDY back only to about 0.6 V, where latch_inv (0.56 V) holds for 15 ns
XMRDP RDY DRDY VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMRDN RDY DRDY VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XHLD VDD VSS ENI RDY HOLD latch_nand2

* NOR SR latch, held reset by HOLD
XQ VDD VSS RST HOLD QB Q latch_nor3
XQB VDD VSS SET Q QB latch_nor2

* phase A idles while Q or HOLD is high
XPAN VDD VSS Q HOLD PAB latch_nor2
XPA VDD VSS PAB RST_A latch_drv
XPAD1 VDD VSS RST_A PAD1 latch_dly
XPAD2 VDD VSS PAD1 PAD latch_dly
XDAN VDD VSS RST_A PAD DAB latch_nor2
XDA VDD VSS DAB DMP_A latch_drv
XCA VDD VSS RST_A PAD CHG_A latch_drv_nand2

* phase B idles while QB or HOLD is high
XPBN VDD VSS QB HOLD PBB latch_nor2
XPB VDD VSS PBB RST_B latch_drv
XPBD1 VDD VSS RST_B PBD1 latch_dly
XPBD2 VDD VSS PBD1 PBD latch_dly
XDBN VDD VSS RST_B PBD DBB latch_nor2
XDB VDD VSS DBB DMP_B latch_drv
XCB VDD VSS RST_B PBD CHG_B latch_drv_nand2

* zeroing windows: each comparator zeros from its own phase's Q edge for an R C
* interval, and both zero while HOLD is high. The window starts on Q, two gates ahead
* of RST_A, so that the comparator's input switch opens before the steering and
* the reset pull the sense node down: started from RST_A, the pair's gate followed
* the sense node down and, joined to Vref, dipped Vref by 8%, which the window's
* end then sampled. At code 0 each window ends 20 ns or more before its ramp at ff
* MOS and at ss MOS with bcs passives, the shortest phases of the corners and
* crossings. Each window runs on the other phase's enable, which is low while HOLD
* is high, so DW stays precharged in power-down.
XHLB VDD VSS HOLD HOLDB latch_inv
XWA VDD VSS PBB WDA latch_window
XZAN VDD VSS Q WDA ZAB latch_nand2
XZA VDD VSS ZAB HOLDB AZ_A latch_nand2
XWB VDD VSS PAB WDB latch_window
XZBN VDD VSS QB WDB ZBB latch_nand2
XZB VDD VSS ZBB HOLDB AZ_B latch_nand2

* CLK buffer for 100 fF
XCK1 VDD VSS Q CKB latch_inv
XMCKP CLK CKB VDD VDD sg13_lv_pmos w=2.4u l=0.18u as=0.82p ad=0.82p ps=5.48u pd=5.48u
XMCKN CLK CKB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u

.ends latch
