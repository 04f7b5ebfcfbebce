Design notes
============

Each entry is a design failure met while building pocket-tick, with its cause
and fix. Figures name the run that made them and say whether they come from the
schematic or from the drawn core's extraction. Runs named ``bench@corner`` are
``signoff sim signoff/pocket_tick.toml BENCH --corner CORNER``; runs marked
"diagnostic deck" are copies of the trim bench's own deck at code 50 with more
nodes saved, run once at each point, and are not part of the project.

Simulation cost
---------------

One 3 us whole-circuit transient at typical (``benches/run.sp``, code 64) took
68.8 s of CPU with ``tran 0.1n 3u``, because the print step also caps the
internal time step at 0.1 ns and ngspice wrote 30,881 points. That is 46 s for
2 us, over the 30 s that the CI budget assumes. Saved nodes were already cut to
CLK and the supply current, so the step was raised instead. With ``tran 0.5n``
the same run takes about 24 s, and the settled period moved by less than 0.01%
(276.73 ns against 276.73 ns at 1.5 us, measured by hand on the same deck with
0.1, 0.5, 1 and 2 ns steps). Every transient bench now uses 0.5 ns. A whole ``.ci/run`` on a clean clone with
an empty HOME then took 445 s for ``make check`` (pytest and ``signoff run``) on
8 cores, after the package installs.

Power-down leakage of long NMOS
-------------------------------

The first bias clamped VBP to VDD in power-down, which left 32 um of the K = 4
NMOS (L = 2 um) with 1.32 V across it. At ff, 125 C that drew 0.70 uA from the
bias alone (operating point of the bias with EN low, by hand). In this kit a
long lv NMOS leaks more than a short one (27 nA/um at L = 2 um against 7 nA/um
at L = 0.13 um, ff, 125 C, Vgs = 0, Vds = 1.32 V), so lengthening the devices
made it worse. A short NMOS switch on EN now cuts M2 from VBP, and every VBN
sink in the ladder, the comparators and the ready delay has a short series
switch on EN, so no long NMOS sees the supply in power-down. The bias alone
then draws 27 nA at ff, 125 C, 1.32 V, and the whole circuit drew 457 nA
(``pd`` at fast), against the limit of 500 nA.

The rest was short-channel PMOS and gate leakage, split by block with an
operating point of each block in power-down at ff, 125 C, 1.32 V: the latch
drew 200 nA, the ladder 127 nA and each comparator 51 nA. A short lv PMOS leaks
15 nA/um there at L = 0.13 um and 5 nA/um at L = 0.18 um, so every logic
pull-up now has L = 0.18 um. Each on trim switch leaked about 7 nA through its
gate, so the always-on copies now take their gate from EN, and the trim input
gates turn every shorting switch off in power-down. The whole circuit now draws
292 nA (``pd`` at fast).

Trim switch on-resistance
-------------------------

The first trim switches were 16u/0.13u, taken as under 30 Ohm. A DC check at ss,
-40 C, 1.08 V gave 46 Ohm with the source at 0 V and 60 Ohm at 0.1 V, where the
upper segments sit. They are now 32u/0.13u, 23 and 30 Ohm, so 7 R_on is about
0.3% of R_s at code 0 and its drift over supply stays small.

Start-up kick left on
---------------------

The first start-up discharged its kick node through a 0.3u/0.13u NMOS on VBN.
Because the short device has a higher threshold, it could not pull the node
down at the bias's own VBN, so the kick stayed on and added current. At ss,
-40 C the unit current read 3.5 uA against 0.8 uA expected (bias start-up by
hand, 1 us). The discharge device is now a 1u/1u mirror of the bias unit in
series with the enable switch, and the kick node falls to under 1 mV within the
start-up at all three corners.

Comparator systematic offset
----------------------------

The ladder bench at slow first found the comparator's input range starting at
170 mV, just above the lowest Vref (168 mV), so ``vref_in_range`` failed by
2 mV. The cause was a systematic offset of 4.5 to 8.5 mV: the second-stage NMOS
(1u/0.13u) did not carry the load's current density when the first stage was
balanced. It is now 0.67u/1u, at the mirror load's density for 2/3 of its
current, and the offset is under 1 mV at all three corners (DC sweep of one
comparator on the bias, by hand). The range now reads 0 to 730 mV at slow
(``ladder`` at slow).

Release before the bias is valid
--------------------------------

With EN rising, each comparator first sees both inputs at 0 V and its second
stage starts clamped, so it can signal a false crossing. In the first whole
circuit runs comparator A's output rose 10 ns after EN (``run`` at typical, by
hand). The latch is now held reset, with both capacitors shorted and both charge
legs steered to VSS, until a ready delay has run out: a bias unit discharges
0.5 pF, so the delay starts only once the bias current flows. A first cut with
0.15 pF released the latch 36 ns after EN, before Vref had settled, because the
start-up kick briefly drives VBN high. The first CLK edge now comes 172 to
369 ns after EN (``wake`` at the three corners). Over the 30 mismatch samples of
``duty`` at typical it comes 239 to 267 ns after EN, and the shortest pulse is
0.93 of the settled half-period (both from the ``signoff run`` of ``.ci/run``).

Operating point of an oscillator
--------------------------------

The bias and ladder benches first used the whole core, whose operating point
does not converge because it oscillates, and ngspice fell back to a transient
operating point that failed. Benches that need an operating point (the loop
gain, Vref over all codes, the jitter estimate) now load VBN and VREF with the
two comparators alone, with their inputs at Vref, and the charge legs with
resistors.

Trim range with R_x
-------------------

The plan gave up the range rows at slow (range_high) and fast (range_low),
because the frequency span could not exceed the Vref span. An rppd R_x under
each sense node makes t_half = (R_s - R_x) C_t, so the frequency span is larger
than the Vref span. This is attempt 1 on both rows, and both are met on the
schematic: 5.37 MHz at slow for range_high and 3.03 MHz at fast for range_low
(``range`` in the ``signoff run`` of ``.ci/run``), with the largest Vref step
0.50% (``ladder`` in the same run). No further
attempt was needed.

Supply sensitivity
------------------

The trimmed error at 27 C moves by about 1.4% from 1.08 to 1.32 V (``trim`` at
typical). Two runs of the whole circuit at code 64, at 1.08 and 1.32 V (by
hand), split a half-period into the ramp, which moved by 0.44 ns, the comparator
delay, which moved by 1.0 ns, and the latch, which moved by 0.18 ns. The ramp
time holds because the current cancels, but the bias current itself rises by
about 19% over the supply range, because the K = 4 NMOS has an intrinsic gain
of only 41 at L = 2 um (nmos_tt_27 in ``sizing/tables/summary.csv``) and its
drain follows VDD. A cascode on that device is the next step for the trimmed
error. The rows are met without it (2.5 to 3.2%, ``trim`` in ``signoff run``),
and the stretch target of 2% is not.

The cascodes that followed are in the next entry. The figures above are from the
first build.

Supply term, second pass
------------------------

Cascoding the K = 4 branch and every VBN sink from one VBC line moved the
frequency's supply term at typical, code 64, only from 1.30% to 0.65% peak to
peak (``signoff sim ... run --corner typical --at vdd=1.08,1.2,1.32``). A DC sweep
of the bias and ladder alone over 1.08 to 1.32 V (typical, 27 C) found three
causes, each fixed in turn:

- M4, the PMOS mirror device whose drain sits at VBN, followed the supply. The
  unit current moved 3.6%. M3 and M4 now have PMOS cascodes from a line VPC, so
  both drains sit at one voltage. 2.5% remained.
- The NMOS cascodes were L = 0.5 um. Their sources followed their drains by a
  fifth (DM2 moved 49 mV), and a 2u/2u sink has a gain of only about 41. They
  are now L = 2 um. 
- VBC came from a 1/16 NMOS diode and sat at 0.86 V, not VBN + 0.2 V as
  intended, which left XMC2 with 43 mV across it at 1.08 V. At 125 C the same
  diode rose to 0.83 V. VBC now comes from a 1/4 diode (1u/4u), and sits at 0.44
  to 0.65 V over the three corners and both temperature ends. A 0.5u/8u PMOS
  diode for VPC fell to 0.08 V at 125 C, and a 1u/2u one starved M3 of drain
  voltage. The kept 0.5u/4u diode leaves M3 and M4 0.17 to 0.37 V.

After these the unit current moves 0.5 to 0.85% over the supply at every corner
and both temperature ends (same sweep), and the bias bench prints it as
``bias_supply_pct``. The charge legs and the Vref leg of the ladder were then
cascoded from a local line VPCL as well. That did not move the frequency's
supply term, because both legs already moved together. The rest of the term is
the comparator delay (0.20 ns peak to peak at typical) and the latch and switch
drivers (0.2 ns in the latch, about 0.3 ns at the ramp start), which are logic
delays on VDD. The trim bench now prints ``supply_pct`` at 27 C and the trimmed
code; the project row ``trim_supply`` asks for 0.4%. On the schematic before R0
was shortened (last entry) it read 0.56% at typical, 0.83% at slow and 0.39% at
fast (``trim`` at each corner).

Cascode nodes in power-down
---------------------------

With the PMOS cascodes in place, the whole circuit's operating point at EN low
failed at slow, -40 C ("Transient op failed, timestep too small", ``trim`` at
slow, point -40 C and 1.08 V). The cascode gates were clamped to VDD in
power-down, which left each node between a mirror device and its cascode with
two off devices on it. The cascode gates VPC and VPCL are now pulled to VSS in
power-down instead, so the cascodes conduct and those nodes follow VBP, VREF or
the dumped charge legs. The bias bench still failed its first operating point
at slow, so the configuration sets ``rshunt=1e11``: 100 GOhm from every node to
ground, which adds at most 13 pA per node at 1.32 V, about 3 nA over the
circuit's nodes against the 500 nA power-down limit. With 1e12 the trim bench's
point at -40 C and 1.2 V still failed once.

Temperature
-----------

Split by a diagnostic deck at typical, code 50, 1.2 V, the half-period's change
from 27 C is the ramp (rppd body, +170 ppm/K and a tc2 of 0.4 ppm/K2) and the
comparator delay, which falls from 10.2 to 7.8 ns from -40 to 125 C because the
ramp slope follows the constant-gm current (a third lower at -40 C, two thirds
higher at 125 C). Both bend the same way, so a linear balance between the
string and R_x leaves a curvature of about 1.6e-4 ns/K2, which costs about 0.8%
on its own. Attempts to bring ``temp_pct`` within 0.7%, each from the same deck
at -40, 27 and 125 C (frequency change from 27 C):

1. R_x in eight 7.8 um segments, so its contact share (3.4%) lowers its
   coefficient and raises that of R_s - R_x against the delay's cold drift:
   -0.90% and -0.76%. The contacts also raise the curvature, because they have
   no tc2.
2. The comparator tail doubled to 12 units, so that its delay and the delay's
   drift are smaller, with R0 in four and then eleven pieces to take the linear
   term back out through the string's contacts: -0.57% and -1.18% with four
   pieces, -0.81% and -0.80% with eleven.
3. After the bias rework above (which lowered the unit current, and with it the
   ramp slope), R0 in one piece again: -0.62% and -0.67%. The second stage was
   then found at the wrong current density (1.34u against a 4 unit load), whose
   systematic offset had made the delay look short. With the density mended
   (0.67u) the delay is 7.9 ns, and R0 in four pieces balances it: -0.76% and
   -0.81%.

The row ``trim_temperature`` (typical) is not met on the schematic: 0.93% at
typical (``trim`` at typical, code 47). It is listed in ``signoff/pending``. A
further step would take the curvature itself, for example a comparator whose
delay does not follow the ramp slope.

Comparator headroom at 125 C and 1.08 V
---------------------------------------

Every corner's worst trimmed point was 125 C and 1.08 V, 1.1 to 2 points below
the 125 C, 1.2 V point (``trim`` at typical and fast). At fast, code 79, Vref is
433 mV, and the tail node of the PMOS input pair rose to 0.955 V during a
decision, which leaves the tail 0.125 V and starves it. The input pair is now
8u/1u (two fingers), which lowers its gate-source voltage, and the tail node
stays at 0.90 V or below (same deck). The worst point at fast moved from -2.45%
to -1.45%. The larger pair adds about 20 fF to each sense node, which lowered
range_high at slow from 5.9 to 5.17 MHz on the schematic.

The ladder bench's input range was a static decision with 5 mV of overdrive,
which passed a starved comparator. It now also asks for the tail current of a
third comparator within 5% of its value at the middle of the Vref span. The
tail current is that comparator's supply current less the supply current of a
fourth one, whose inputs sit at VDD. At slow the range is 5 to 355 mV, against a
Vref of 100 to 162 mV (``ladder@slow``).

Drawn core
----------

``layout/core.py`` draws the core from the kit's PCells (DRC clean and LVS
matched in ``signoff run signoff/core.toml``, 124 devices, 192 x 264 um). One
extracted 2 us run of the whole circuit at typical, code 64, took 15.9 s wall
including 1.5 s of extraction, against 17.3 s on the schematic, on a loaded
machine (a copy of ``run.sp`` with ``tran 0.5n 2u``), so the extracted benches
fit the CI budget. Extracted capacitance against the schematic's old estimates
(``signoff extract signoff/core.toml core``, first drawing):

========== ============ ================================
Net        Estimate     Extracted
========== ============ ================================
SENSE_A/B  15 fF        12.5 and 12.6 fF (4.0 fF to VREF)
TOP_A/B    20 fF        84.0 and 95.1 fF (15.3 fF between)
VREF       10 fF        22.9 fF
========== ============ ================================

The sense nodes came out below the estimate because each R_x top, its steering
switch and its comparator input sit within about 15 um. TOP_A and TOP_B differ
by 11 fF, 0.27% of C_t. The larger cost is inside the comparators: D2 and OUTB
extract at 9 to 12 fF against the 2 to 3 fF assumed, so the comparator delay
about doubled. The core bench's half-period at code 64 went from 133.5 to
148.9 ns at typical, 161.3 to 182.2 ns at slow and 110.5 to 121.6 ns at fast
(``core`` of ``signoff/core.toml``, schematic and extracted, each corner fed
with its own Vref and charge current at code 64).

range_high at slow fell to 4.45 MHz on the extracted core (``range@slow``),
under its 4.8 MHz. A lumped-capacitor test on the schematic showed that a more
compact comparator could not win it back alone (4.89 MHz at 4 fF per node on the
schematic, about 4.74 MHz extracted). R0 was shortened from 48.1 to 44.8 kOhm
instead, which moves every code up in frequency: range_high at slow is now
5.23 MHz and range_low at fast 3.01 MHz, both extracted (``range@slow`` and
``range@fast``), each at least 5% clear of its limit.

Start-up judged against its own run
-----------------------------------

The bias bench timed start-up against each run's own final current, so a loop
held near zero (8.5 nA) read 101.75 ns and passed, and its loop gain was read as
1 - 1/|i|, which folds a gain of 1.5 to 0.5. The bench now takes the settled unit
current from an operating point of a third copy of the bias and ladder (with a
node set on VBN), times both start-ups against that within 2%, and reads any
copy below 0.5 uA as never started. The loop gain is 1 - i_inj / Re(i), and
``tests/test_bias_loop_gain.py`` runs the bench's own line on loops of known
gain from 0.3 to 2.5. The planted fault is now a VBN clamp whose gate is tied to
VDD, which holds the loop at 42 nA at fast (``bias@fast`` with the patch), so
``bias_startup`` reads 1490 ns at every corner. The PMOS cascodes added later
would not start at all at first: VPC rests near VDD until VBN runs, which held
the cascodes off, so the kick now pulls VPC down as well (``bias@slow``: 150 ns
from EN, 230 ns from the supply ramp).
