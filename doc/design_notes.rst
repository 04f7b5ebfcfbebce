Design notes
============

Each entry is a design failure met while building pocket-tick, with its cause
and fix. Figures name the run that made them. Every figure here comes from the
schematic, because the core is not drawn yet.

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
