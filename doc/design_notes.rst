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
(276.73 ns against 276.73 ns at 1.5 us, from the same deck run once at
0.1, 0.5, 1 and 2 ns steps outside CI). Every transient bench now uses 0.5 ns. A whole ``.ci/run`` on a clean clone with
an empty HOME then took 445 s for ``make check`` (pytest and ``signoff run``) on
8 cores, after the package installs. With the drawn core, the duty rows at three
corners, the ss-MOS, bcs-passives trim inside the slow trim run, the supply dip
and ramp, the rule script and the two configurations run side by side, the
whole ``.ci/run`` on a clean clone with an empty HOME took 1022 s for
``make check`` on 8 cores with nothing else running, under the 30 minutes
aimed at. ``signoff/pocket_tick.toml`` is the longer of the two. With the
model bench at three corners, the logic bench, the OpenROAD flow and two more
planted faults, the same ``.ci/run`` at commit c9aab4f took 1381 s for
``make check``, of which the spec check of ``signoff/pocket_tick.toml`` took
1291 s and its faults 76 s.

The zeroed design's benches cost more: the drift bench runs 10 samples of three
whole-circuit points at slow, the wake bench five more runs at slow, the ladder
bench a 27 us transient at each corner and once more at fast and 1.08 V, the
threshold bench three temperatures at each corner, and the model bench 64 us
of whole circuit per corner instead of 43 us. The whole run of ``.ci/run`` at
commit b93efec had finished ``make typical`` (129 s), the tests and
``signoff/core.toml`` and, after 28 minutes, only the run, wake, pd, range,
ladder and trim benches and the typical duty samples of
``signoff/pocket_tick.toml`` when it was stopped, so ``make check`` now takes
well over the 30 minutes aimed at, and this stays in ``signoff/pending``.
The duty bench's shorter record (1.8 us) and the ladder's single transient in
place of 128 operating points are the cuts made so far. The clean-clone ``.ci/run`` at commit 0fe3ca8, with the R C zeroing windows
and the range rows at -40 C and 1.32 V, took 93 minutes, of which the spec
check of ``signoff/pocket_tick.toml`` took 5238 s and its faults 210 s.

Each corner run of a bench has a time-out in the sign-off configuration.
In that run the model bench's corner runs took 38.5 to 39.6 minutes of the
45 that were set, because the sign-off runs the benches side by side and
the model and trim benches each start three ngspice runs of their own, so
more runs are ready than there are cores. The project's CI run of commit
e337213 took 5949 s and ended with SIGNOFF FAIL on the spec check; the
tail of its log that could be read names no failed row, so the cause was
not seen. The model bench's thin time-out is the likeliest cause that was
found: nothing in the design changed after 0fe3ca8, and its figures repeat
here to the last printed digit (the run bench at fast, rerun once). Each
time-out is now about three times the longest corner run of its bench in
the run at 0fe3ca8, as a guard against a hung run and not a limit on
speed, and ``requirements.txt`` pins the Python packages that this machine
ran. The clean-clone ``.ci/run`` at commit 279afec, with these time-outs,
passed (SIGNOFF OPEN on the pending list alone) in 6652 s, of which the
spec check took 6258 s and its faults 253 s; its model corner runs took
50.8 to 51.5 minutes, past the old 45, and every figure in its
``values.csv`` equals the run at 0fe3ca8.

The clean-clone ``.ci/run`` at commit 0af5213, with the same design and the
same figures, took 9558 s (spec check 8900 s, faults 440 s), and the
project's own CI of the next commit did not finish within its 7200 s.
Nothing that is simulated had changed, so most of the 44% is the speed of the
machine on that day, but the run's records also show runs that were thrown
away, read from each run's folder and the benches' logs:

- Drift: 21 of the 30 runs at slow held only four or five rising edges in
  their first 1.8 us and were repeated to 2.6 us; the sixth edge, the last
  that the drift uses, came at up to 2.09 us.
- Model: the fit runs at -40 C and 125 C and at both supply ends were sized
  from the runs at 27 C and 1.2 V. At typical and fast both stepped fit runs at
  -40 C, and at slow one at 125 C, held too few edges for their first code;
  each whole stepped run, 4 to 8 us, was then repeated with every hold 1.6
  times as long, up to 12.4 us. Three more runs were repeated: the code-0 run
  at the slow corner's point, and at fast one fit run at 1.32 V and the
  trimmed code at -40 C and 1.08 V.
- Range: the two rows at -40 C and 1.32 V judge code 0 alone, but each ran
  the range bench, whose code-127 circuit needs 3.8 us, so each of those three
  runs simulated two whole circuits for 3.8 us.

What changed, with every row and its limit as before:

- The drift bench starts at 2.3 us, with 3.0 us in reserve.
- The model bench moves its 27 C estimate to each fit point, and to the
  corner's own point, by the committed parameters' own change from 27 C and
  1.2 V. Its margin on each run's length is 1.12 in place of 1.08, because the
  sixth edge of the trimmed-code runs in that CI run came up to 1.098 times as
  late as the fitted wake-up and half-periods put it.
- The cold range rows read a bench of their own, ``range_cold``, which runs
  code 0 alone for 2 us (eight edges at slow).
- The sign-off starts each bench in the order of the first row that uses it,
  the locked rows first (seen in that run's timing), so the drift, dip and
  ramp rows now come first among the project's rows and the short benches
  fill the end.

The drift and the model read a fixed number of periods from a fixed edge, so a
longer run from EN gives the same figures. The model bench at slow, rerun once
with these changes (one thread per run, core extracted), repeated none of its
runs, and 75 of the 115 figures that it prints equal that CI run's to the last
digit, among them ``error_pct`` (1.1029%) and every point timed from EN. The
other 40 belong to the codes that a run reaches by a step, at -40 C and 125 C,
whose holds are now longer; their errors moved by up to 0.146 points (code 32
at -40 C, 0.001% against 0.147%), so a code timed after a step carries that
much spread of its own. The largest of them, 0.43%, stays under the 1.10% of
the worst point, which is timed from EN. The cold range figures move a little, because
code 0 is now timed over five periods in place of about fifteen: at slow,
-40 C and 1.32 V, 5.3180 MHz and 49.479% against 5.3159 MHz and 49.485%
(``signoff sim ... range_cold --corner slow``, core extracted).

The clean-clone ``.ci/run`` at commit 5a786b1, with these changes, passed
(SIGNOFF OPEN on the pending list alone) in 7885 s: ``make typical`` 205 s,
the spec check 7330 s and its faults 324 s. Its first 45 minutes ran the same
benches in the same order as the run at 0af5213 and kept pace with it to within
a minute (the 30th typical duty sample started about 2600 s into the spec
check in both), so the two machines were alike, and the changes took 17% off.
The model and drift benches repeated no run; the trim searches still repeat
their first run at code 64, or 96 for the bcs crossing, three times in all.
The figures that were compared with the run at 0af5213 (core extracted, bias
and ladder on their schematics, in both runs) are unchanged: the
trimmed error (1.898, 3.069 and 2.02%), ``drift_sigma`` (0.3771%), the model
at typical and slow (0.8565 and 1.1029%), ``ramp_start_a`` at fast
(-0.9968 mV) and the supply dip at slow (0.086). The model's codes timed after
a step moved as above: at fast its worst point is now code 0 at -40 C and
1.2 V, -0.986%, which sets ``model_agreement`` there (0.986% against 0.938%,
limit 1.5%). The cold range rows give 6.532, 5.318 and 8.139 MHz at typical,
slow and fast.

That is still over the 7200 s that CI allows, by about 10%, and the spec
check alone needs to lose about a fifth more before CI has room on a machine
of this speed. The runs that remain are those that the rows need at their
sample counts and points: per run, most of the time is the wake-up and the
four periods before the first timed one, and about half of the CPU time is
the transistor model's own code (47% in the PSP model's library for one duty
sample, perf on a copy of that run's deck; KLU in place of the default solver
gave about the same time). A larger cut needs fewer or shorter whole-circuit runs
than the rows now ask for, or looser time steps or tolerances, which move
every figure; the next section takes up the tolerances. Copies of one typical duty sample's deck
(core extracted),
each run once alone, show the size of the second: 124 s with the CI settings, 105 s with
``reltol=1e-3`` (frequency 0.016% lower), and 146 s with a 2 ns longest step
(0.056% higher, with more rejected steps).

Tolerances of the frequency benches
-----------------------------------

Most of each whole-circuit run is device evaluation: a 0.6 us copy of one
duty sample spent 25.5 of its 31.7 s of analysis in matrix loads, at 3.2
Newton iterations per time point (``rusage all``; 337 PSP transistors and
165 rppd resistors once expanded). The tolerances set how many iterations
and time points a run takes, so copies of three decks (core extracted) were
run once each with several settings, eight at a time, and compared with
``reltol=1e-5``: the fast duty sample 1 and the slow duty sample 10 (2.2 us,
code 23) and the typical trim bench's run at 27 C and 1.2 V (code 45, 1.8 us).

============================  ==========================  =============================
Options beside method=gear    Newton iterations           Frequency against reltol=1e-5
                              (slow / fast / trim)        (slow / fast / trim)
============================  ==========================  =============================
reltol=1e-5                   41,529 / 59,027 / 34,758    reference
reltol=1e-4 (the sign-off's)  24,287 / 33,994 / 20,354    +0.008 / -0.007 / -0.002%
reltol=1e-4, trtol=15         20,228 / 28,274 / not run   -0.010 / -0.008%
reltol=2e-4                   20,309 / not run / not run  -0.008%
reltol=3e-4                   18,922 / 25,914 / not run   -0.019 / -0.015%
reltol=2e-4, trtol=15         17,802 / 24,099 / 14,997    -0.032 / -0.004 / +0.011%
reltol=1e-4, trtol=30         18,230 / 24,532 / 15,154    -0.030 / +0.006 / +0.013%
reltol=1e-3                   15,432 / 19,246 / not run   -0.075 / -0.004%
============================  ==========================  =============================

``reltol=1e-3`` saves the most, but reads the slow sample 0.075% low, close to
the 0.1% that the trim logic resolves. ``reltol=2e-4`` with ``trtol=15`` takes
26 to 29% of the iterations off and reads within 0.032%, and moves the duty
by under 0.01 points (slow +0.001, fast -0.009 points). The trim, model and
drift benches, whose decks come from ``scripts/trim_search.py``, and the duty
bench now set these two options in their own decks. The other benches keep
the sign-off's options, because the run bench reads C_A's ramp start at
-0.9968 mV at fast against its limit of -1 mV, closer than this study can
vouch for.

The model bench at slow, rerun once with these options (``signoff sim ...
model --corner slow``, eight runs at a time, one thread each, core
extracted), repeated none of its runs. Its 34 transistor frequencies moved by
-0.042 to +0.017% from the clean-clone CI run at commit 5a786b1, the model's
errors by up to 0.024 points, and ``error_pct`` reads 1.1219% against
1.1029% (limit 1.5%). The model again trims to code 23, and the committed
parameters differ from this fit by up to 0.0426% (limit 0.1%), so they were
left as they are.

The trim search's first run, at code 64 (96 for the bcs crossing), held too
few edges in 1.8 us at typical and slow, and was repeated to 3.5 us. Search
codes from 64 up now start at 2.4 us, past the fifth rising edge at code 64
and slow (2.16 us in that CI run).

The duty bench now stops by the corner's supply, at 1.8 us at 1.2 V (typical)
and 1.45 us at 1.32 V (fast) in place of 2.2 us, because the sixth rising edge
came at up to 1.62 and 1.27 us there over the 30 samples of each corner in
that CI run; slow keeps 2.2 us. The deck writes its stop to ``duty_stop.txt``,
and the measurement holds the record to that stop. The duty and the frequency
are means over every period from the fourth to the end of the record, so at
typical and fast they now take two or three periods in place of five to
seven. The shortest-pulse check of ``wake_no_runt`` (typical) still covers
every pulse from EN to the sixth rising edge, which takes in the wake-up, and
its settled half-period now comes from the fourth and fifth periods in place
of the last two of about eight; it read 0.9787 in the CI run at commit
a973d5c below, against 0.97882 at 5a786b1. The stop follows the supply and not the process, so a duty run at a
point that the sign-off does not use, such as ss at 1.32 V, could end with
too few edges and fail. Fast sample 1 (``signoff sim ... duty --corner fast --samples 2``,
core extracted) read 49.430% and 5.99467 MHz at 1.45 us, against 49.430% and
5.99476 MHz from a copy of its deck with the same options run to 2.2 us.

The clean-clone ``.ci/run`` at commit a973d5c, with these changes, passed
(SIGNOFF OPEN on the pending list alone) in 7899 s: the spec check 7043 s and
its faults 630 s, against 7330 and 324 s at commit 5a786b1. The faults'
benches did not change, so most of their longer time is the machine's: the
typical duty sample's deck that took 124 s alone on the day of the run at
5a786b1 took 335 s alone just after this run, with the same options. The
machine's speed changed between and during the two runs, so their times say
little about the cut. The iteration counts above do not depend on the
machine, but they overstate the cut in seconds: the typical duty sample 1's
deck with the old options and 2.2 us, and with the new ones and 1.8 us, run
side by side after that CI run, took 264 and 202 s for 30,053 and 17,029
Newton iterations, 23% less time for 43% fewer iterations. That run's figures (core extracted, bias
and ladder on their schematics) against the run at 5a786b1:

- Trimmed error 1.919, 3.104 and 2.049% at typical, slow and fast (1.898,
  3.069 and 2.02%), at codes 45, 23 and 73 as before; 2.864% for the bcs
  crossing (2.83%).
- Model agreement 0.855, 1.122 and 0.999% (0.857, 1.103 and 0.986%), and the
  committed parameters within 0.032, 0.043 and 0.059% of the fit (limit 0.1%).
- ``drift_sigma`` 0.379% (0.377%), the duty 48.94 to 50.03% over every sample
  (48.94 to 50.03%) and its spread at most 0.397 points (0.398).
- ``ramp_start_a`` at fast -0.9968 mV, unchanged, because the run bench keeps
  the sign-off's options.

Power-down leakage of long NMOS
-------------------------------

The first bias clamped VBP to VDD in power-down, which left 32 um of the K = 4
NMOS (L = 2 um) with 1.32 V across it. At ff, 125 C that drew 0.70 uA from the
bias alone (operating point of the bias with EN low, from a one-off deck that
is not kept in the project). In this kit a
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
comparator on the bias, from a one-off deck that is not kept in the project). The range now reads 0 to 730 mV at slow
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
(``signoff extract signoff/core.toml core``, wiring capacitance only):

========== ============ ================================== ==================================
Net        Estimate     First drawing                      As drawn now
========== ============ ================================== ==================================
SENSE_A/B  15 fF        12.5 and 12.6 fF (4.0 fF to VREF)  13.4 and 13.6 fF (4.1 fF to VREF)
TOP_A/B    20 fF        84.0 and 95.1 fF (15.3 fF between) 81.0 and 96.6 fF (15.0 fF between)
VREF       10 fF        22.9 fF                            23.6 fF
========== ============ ================================== ==================================

The sense nodes came out below the estimate because each R_x top, its steering
switch and its comparator input sit within about 15 um. TOP_A and TOP_B differ
by 16 fF as drawn now, 0.4% of C_t, which the duty figure carries. The larger cost is inside the comparators: D2 and OUTB
extract at 9 to 12 fF against the 2 to 3 fF assumed, so the comparator delay
about doubled. The core bench's half-period at code 64 went from 133.5 to
148.9 ns at typical, 161.3 to 182.2 ns at slow and 110.5 to 121.6 ns at fast
(``core`` of ``signoff/core.toml``, schematic and extracted, each corner fed
with its own Vref and charge current at code 64). As drawn now it goes from 141.9 to
154.3 ns, 172.8 to 190.0 ns and 116.3 to 125.6 ns. That bench's slow run
stalled for 30 minutes in one CI run without ``rshunt``, so
``signoff/core.toml`` sets it too.

range_high at slow fell to 4.45 MHz on the extracted core (``range@slow``),
under its 4.8 MHz. A lumped-capacitor test on the schematic showed that a more
compact comparator could not win it back alone (4.89 MHz at 4 fF per node on the
schematic, about 4.74 MHz extracted). R0 was shortened from 48.1 to 44.8 kOhm
instead, which moves every code up in frequency: range_high at slow is now
5.23 MHz and range_low at fast 3.01 MHz, both extracted (``range@slow`` and
``range@fast``), each at least 5% clear of its limit.

Extracted delays
----------------

On the first extraction the trimmed error grew from 1.2 to 1.75% on the
schematic to 2.75% at typical, 4.06% at slow (over the specification's 4%) and
1.91% at fast (``trim`` at each corner). The diagnostic deck on the extracted
core (typical, code 50) put the comparator delay at 14.0 ns against 7.9 ns on
the schematic, and the time from SET to the next reset at 2.6 ns against
0.7 ns. SET and RST carry 47 and 49 fF of drawn wire, CHG, DMP and RST_x 30 to
40 fF, and Q 48 fF, all driven by logic-sized gates. Three changes followed,
each measured on a new extraction with the same deck:

- The comparator's output inverter is 4 x (2.4u/1.2u), and the CHG, DMP and
  RST_x drivers are 3 x: the frequency's supply term went from 1.37% to 0.98%
  peak to peak.
- The latch row now places phase A, the enable and CLK on either side of the
  NOR pair, so that Q and QB stay short: the SET-to-reset time fell from 2.27 to
  1.91 ns, and the supply term to 0.93%.
- The make-before-break delay used two L = 0.5 um inverters, and every ns of
  that overlap adds to the half-period and follows VDD. They are plain logic
  inverters now, since the gates alone order CHG and DMP: 0.83% on a copy of
  the extraction with the shorter devices.

The comparator delay still moves from 16.1 ns at -40 C to 11.0 ns at 125 C,
because it follows the ramp slope. That was taken out through the contact
balance: R_x is now 32 segments of 1.755 um, whose contacts (14% of R_x) lower
its coefficient, so that R_s - R_x rises with temperature as the delay falls.
This is the fourth attempt on ``trim_temperature``: on the extracted core the
frequency change from 27 C went from -2.27% and +0.55% to -1.21% and -1.05%
(deck at typical, code 50), and a trial with 24 segments gave -1.47% and
-0.65%. R_x grew from 65 to 104 um of column (132 um at 52 segments, below),
which the core's height took.
With these changes the trimmed error on the extracted core was 2.03% at
typical, 2.71% at slow, 2.37% at fast and 3.06% at the ss-MOS, bcs-passives
crossing (``trim`` at each corner, before the make-before-break change).

Every point of those runs fell below 4.00 MHz except near 27 C and 1.32 V, so
the curves sit low. The plan allows a fixed search target offset of up to 1%,
and each corner's curve needs about +0.9 to +1.25% to centre, so the search now
aims at 4.04 MHz. The errors are still taken against 4.00 MHz.

Attempts on the supply term
---------------------------

The row ``trim_supply`` (at most 0.4% at every corner) is not met and is listed
in ``signoff/pending``. Its records, each with its run above:

1. The K = 4 branch and every VBN sink cascoded from VBC: 1.30% to 0.65% at
   typical on the schematic (Supply term, second pass).
2. PMOS cascodes on M3, M4 and every ladder leg, L = 2 um NMOS cascodes and a
   1/4 VBC diode: 0.47% at typical and 0.28 to 0.83% over the corners on the
   schematic; the unit current then moves under 1%.
3. On the drawn core, 4 x comparator output inverters, 3 x switch drivers, a
   latch row that keeps Q and QB short, and plain logic inverters in the
   make-before-break delay: 1.37% to 0.83% at typical (Extracted delays).

The ``signoff run`` of ``.ci/run`` reads 0.77%, 1.26% and 0.44% at typical,
slow and fast. What is left is logic delay on VDD in the latch, the drivers
and the comparator's second stage; a regulated rail for the core's logic and
comparators is the remaining step, and a feedback amplifier of its own.

Power-down after the cascodes
-----------------------------

The first power-down run after the cascodes drew 97.5 uA at fast (``pd`` at
fast). VPC is pulled to VSS in power-down, and the start-up devices XMST and
XMSQ shared one enable switch, so the precharged kick joined the clamped VBP to
the clamped VPC through both. XMSQ has its own enable switch now, and the PMOS
diodes that make VPC and VPCL have a series switch on ENB, so they draw
nothing while their gate line is held at VSS. That left 540 nA, of which the
bias drew 178 nA, 155 nA of it through the L = 2 um cascode XMC2, whose body
leaks with its gate at VSS (an operating point of the bias alone at ff, 125 C,
1.32 V, with the device currents printed). A 2u/0.13u switch on EN between VBP
and XMC2 cut the bias to 37 nA.

The 4u/2u comparator load that followed took the circuit back up to 494.6 nA
at fast (``pd`` in the ``signoff run`` of ``.ci/run``), 1% under the limit: its
second-stage device XMS2 is now 2.67u/2u, and with OUTB held at VDD each one
leaked about 72 nA. A 2u/0.13u switch on EN under XMS2 brings the circuit to
350 nA (``pd`` at fast).

Bias current kicked by the drawn lines
--------------------------------------

The first whole ``signoff run`` on the drawn core failed ``bias_startup`` at
every corner (1451 to 1490 ns), although the bias settled within 0.2% of its
target by 200 ns. In the copy with the running core, the unit current jumped by
up to 11% at every CLK edge, so it was never within 2% for long. VBN ran on the
comparator channel's track next to CHG_A and CHG_B, with 1.1 fF to each and
0.65 fF to SET. A 2 pF capacitor on VBN cut the jumps only to 2.8% and slowed the
start-up. VBN now lies between the VSS and VBC tracks with an empty track before
the switching lines, so its coupling to them is gone from the extraction, the
jumps are 1.4%, and start-up takes 143 ns from EN and 212 ns from the supply
ramp at typical (a copy of ``bias`` at typical on the new extraction).

Comparator offset and duty
--------------------------

The same run gave duty_slow 42.42 to 55.62% over 30 samples (sigma 2.67 points)
at code 27, the code the slow corner trims to. Doubling the input pair had not
helped enough, because the 1u/1u mirror load dominated the offset: with one
square micron its threshold mismatch, referred to the input, was larger than
the 8u/1u pair's. ``duty`` at slow, 30 samples on the extracted core:

===================  ============  ==============  ============
Mirror load          Duty          Sigma (points)  Delay, typ.
===================  ============  ==============  ============
1u/1u                42.42-55.62   2.67            13.6 ns
4u/2u                46.84-53.10   1.39            18.9 ns
2u/2u                46.17-53.25   1.79            17.7 ns
===================  ============  ==============  ============

The second stage follows the load (2.67u/2u at 4u/2u) so that the systematic
offset stays nulled. 2u/2u was kept first, but the whole ``signoff run`` of
``.ci/run`` then read duty_slow at 46.76 to 56.20% at code 26 (sigma
1.83 points), 0.2 points over, so the load is now 4u/2u. Sigma under 1 point at
slow is not met and is listed in ``signoff/pending``; the remaining spread is
the comparator offset against a ramp swing (Vref - I R_x) of only about 50 mV
at slow and the lowest trimmed code.

Each longer delay moved the temperature curve, and the contact balance
followed it (deck at typical, code 50, on each new extraction):

==========================================  ================
Change                                      -40 C / 125 C
==========================================  ================
2u/2u load, R_x in 32 segments, R0 in 4     -1.57% / -0.51%
R0 in one piece, R_x in 40 segments         -1.22% / -1.06%
4u/2u load, same resistors                  -1.51% / -0.44%
R_x in 52 segments of 0.97 um               -1.12% / -1.04%
==========================================  ================

These are the fifth and sixth records on ``trim_temperature``. The contacts
are now 22% of R_x, and R_x's column is 132 um.

Range after the longer delay
----------------------------

The longer comparator delay lowered range_high at slow to 5.02 MHz on the
extracted core (``range@slow``, 2u/2u load), 4.6% clear of its 4.8 MHz. R0 was
shortened again, to 44.2 kOhm (86.85 um). With the 4u/2u load that followed,
range_high at slow is 5.04 MHz and range_low at fast 2.98 MHz (``range@slow``
and ``range@fast``), both 5% clear, and the largest Vref step is 0.55%
(``ladder@fast``). The slow corner now trims to code 23, where the duty bench
runs, with a step of 0.90%.

The trimmed error on the extracted core is then 1.06% at typical, 1.64% at slow
and 1.41% at fast, and 2.11% at the ss-MOS, bcs-passives crossing (``trim`` at
each corner). After the power-down switch under XMS2 (Power-down after the cascodes) the
``signoff run``
of ``.ci/run`` reads 1.04%, 1.65% and 1.29%, and 2.26% at the crossing. Between the two R0 values the slow corner moved from 1.81% to
2.18% and back, because its part drifts 2.7% from its trimmed frequency and
its step of 0.9 to 1% leaves up to half a step of rounding; whether it stays
within 2% depends on where the search lands. ``duty`` at slow, code 23, gives
46.38 to 53.11% over 30 samples (sigma 1.50 points).

Schematic against extraction
----------------------------

The same design on its schematic and with the core extracted (``trim``,
``range`` and ``duty``, each at its corner; the schematic runs with
``--schematic``):

================================  ==================  ==================
Figure                            Schematic           Extracted core
================================  ==================  ==================
trimmed error, typical            1.91% (code 58)     1.06% (code 46)
trimmed error, slow               not measured        1.64% (code 23)
trimmed error, fast               2.01% (code 89)     1.41% (code 75)
temp_pct, typical                 2.21%               1.20%
supply_pct, typical               0.25%               0.74%
range_high, slow                  5.92 MHz            5.04 MHz
duty, slow, 30 samples            not run             46.38 to 53.11%
================================  ==================  ==================

The contact balance of R_x is set against the drawn comparator's delay, so on
the schematic, where the delay is shorter, it overshoots, and the temperature
term is the larger. The supply term is the drawn lines' logic delays. The
schematic trim at slow stopped at -40 C and 1.2 V with "Timestep too small"
on the EN node, and gave no figure; its other eight points were within
-2.96% and +1.15%. The duty samples were not run on the schematic for this
design.

Start-up judged against its own run
-----------------------------------

The bias bench timed start-up against each run's own final current, so a loop
held near zero (8.5 nA) read 101.75 ns and passed, and its loop gain was read as
1 - 1/``|i|``, which folds a gain of 1.5 to 0.5. The bench now takes the settled unit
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

Supply dip with EN high
-----------------------

The ready capacitor CRDY hangs from VDD, so a supply event with EN high should
re-arm the hold. Two benches check it. In ``dip`` the supply settles with EN
high, falls from VDD to 0.25 V in 100 ns from 0.7 us, stays at 0.25 V for
200 ns and comes back in 100 ns, and the run ends at 2.5 us. In ``ramp`` the
supply rises from 0 to VDD in 10 us with EN tied to it, and the run ends at
10.8 us. Both judge CLK against half of its own supply (``--supply-column`` of
``scripts/waveform.py``), because the logic that CLK drives sits on the same
supply, and a high phase that rides through the dip is one pulse to that logic.
The rows ``supply_dip_pulse`` and ``supply_ramp_pulse`` need the shortest pulse
from the start of the dip, or from the first pulse of the ramp, to be at least
0.8 of the settled half-period.

With latch_inv reading DRDY, the dip failed at slow and typical (``dip`` at the
three corners):

=========  ================  =================
Corner     Shortest pulse    Ratio
=========  ================  =================
slow       32.4 ns low       0.193
typical    16.4 ns high      0.119
fast       113.5 ns high     0.998
=========  ================  =================

The fall takes DRDY below VSS, where the discharge device holds it at about
-0.14 V at slow. The rise lifts it by the supply step, less the charge that the
restarting bias unit draws, to 0.59 V at slow and 0.63 V at typical. latch_inv
switches at 0.56 V at slow and 0.61 V at typical, so at slow the hold came back
for about 15 ns, too short for Vref, and at typical it came back only at 0.9 V
of supply, after comparator A had set the latch against a Vref of 0.04 V.

A skewed inverter (2u/0.13u NMOS, 0.22u/1u PMOS) now reads DRDY. It switches at
0.47, 0.41 and 0.31 V at slow, typical and fast (DC sweep of the inverter
alone; the PMOS later became 0.3u/1u to clear a Metal2 space in the drawn latch
row, and the thresholds were not swept again), so the hold now lasts until 60 to 95 ns after the supply is back, when
Vref is within 10% of its settled value. Both rows are met on the schematic:

==================  ======  =======  ======
Row                 slow    typical  fast
==================  ======  =======  ======
supply_dip_pulse    0.9988  0.9984   0.9990
supply_ramp_pulse   0.9988           0.9990
==================  ======  =======  ======

Each ``dip`` run takes 16 to 17 s and each ``ramp`` run 41 to 48 s of one
core. The ramp runs at slow and fast only, because it is the longest run of a
corner. The first edge after EN at slow moves from 354 ns to 434 ns (``wake``
at slow), because DRDY now falls further before it releases the hold.

Note that the re-arm depends on the depth of the dip. Dips to 0 V and to 0.5 V
at slow, and 20 ns edges at slow, are met, but a dip to 0.5 V at typical still
gives a 48 ns high pulse (ratio 0.35, ``dip`` at typical with
``--at dip_floor=0.5``). The smaller step lifts DRDY past the threshold only at
1.0 V of supply, after comparator A has set the latch. The oscillator keeps
running at 0.5 V, so only a supply-loss detector would cover such a dip. The
rows judge the 0.25 V dip.

Crossings
---------

The crossings below were run on the present design, with the R C zeroing
windows, the core extracted and the bias and ladder on their schematics.

The specification's ranges allow corners that CI does not run. You run each
block's shortest bench (``bias``, ``ladder``, ``pd``, ``run``, ``wake`` and
``range``) there once with ``make crossings``, which runs
``scripts/crossings.py`` on ``crossings/pocket_tick.toml``, two corners at a
time. That configuration includes ``signoff/pocket_tick.toml`` and adds the
corners below. It lives outside ``signoff/`` because CI runs every
configuration there. ``ss_cold_low`` is the slow corner itself and is run as a
reference. The trim search runs at 27 C and 1.2 V and checks its own nine
points, so it runs at one crossing, ``ff_wcs_cold``, for the pairing of fast
MOS with slow passives that no corner has; the slow corner's trim bench runs
ss MOS with bcs passives itself.

==============  ===  ======  ========  ========
Crossing        MOS  Supply  Temp      Passives
==============  ===  ======  ========  ========
ss_cold_low     ss   1.08 V  -40 C     wcs
ss_cold_high    ss   1.32 V  -40 C     wcs
ss_hot_low      ss   1.08 V  125 C     wcs
ss_hot_high     ss   1.32 V  125 C     wcs
ff_hot_low      ff   1.08 V  125 C     bcs
ss_bcs_cold     ss   1.08 V  -40 C     bcs
ss_bcs_hot      ss   1.08 V  125 C     bcs
ff_wcs_cold     ff   1.32 V  -40 C     wcs
ff_wcs_hot      ff   1.32 V  125 C     wcs
==============  ===  ======  ========  ========

The two tables below are written by ``make crossings``
(``build/crossings/table.rst``). On this design the crossings ran as two
invocations of ``scripts/crossings.py`` over disjoint sets of crossings, side
by side, each two crossings at a time, with other simulations on the machine;
each crossing took 23 to 37 minutes, ff_wcs_cold with its trim search 36.
ss_hot_low ran again after the range run was lengthened to 3.8 us (Run lengths
at slow), and ``scripts/crossings.py --collect`` then wrote the tables from
the nine logs. A row marked "only" names fewer corners in the specification
and is shown for information; at its other crossings a bench may not print
its figure, which the table marks as not measured.

======================================  =========================  =====================  =====================  =====================  =====================  =====================  ===========  =====================  =====================  =====================
Row                                     Limit                      ss_cold_low            ss_cold_high           ss_hot_low             ss_hot_high            ff_hot_low             ss_bcs_cold  ss_bcs_hot             ff_wcs_cold            ff_wcs_hot
======================================  =========================  =====================  =====================  =====================  =====================  =====================  ===========  =====================  =====================  =====================
ramp_start_a                            at least -1, at most 1     -0.564 mV              -0.8399 mV             -0.5454 mV             -0.8215 mV             -0.6593 mV             -0.6793 mV   -0.6536 mV             -0.8488 mV             -0.8314 mV
ramp_start_b                            at least -1, at most 1     -0.5645 mV             -0.8394 mV             -0.5461 mV             -0.8213 mV             -0.6587 mV             -0.6797 mV   -0.6544 mV             -0.8483 mV             -0.8307 mV
power_down_entry                        at least 0.9               1.003                  1.003                  1.004                  1.004                  1.004                  1.003        1.003                  1.005                  1.005
power_down_entry_sweep (slow only)      at least 0.8               1.005                  **not measured**       1.005                  **not measured**       1.006                  1.006        1.006                  **not measured**       **not measured**
range_high_duty                         at least 44, at most 56    49.03 %                49.48 %                48.99 %                49.37 %                49.06 %                48.58 %      48.48 %                49.67 %                49.59 %
trim_supply                             at most 0.4                                                                                                                                                                       **1.259 %, missed**
trim_temperature (typical only)         at most 0.7                                                                                                                                                                       **1.803 %, missed**
trimmed_duty                            at least 44, at most 56                                                                                                                                                           49.55 %
trimmed_error_bcs_passives (slow only)                                                                                                                                                                                    **not measured**
oscillates_typical (typical only)       at least 3.2, at most 4.8  **2.804 MHz, missed**  **2.898 MHz, missed**  **2.811 MHz, missed**  **2.861 MHz, missed**  4.195 MHz              4.03 MHz     4.024 MHz              **2.977 MHz, missed**  **2.925 MHz, missed**
oscillates                              at least 6                 7 edges                7 edges                7 edges                7 edges                12 edges               10 edges     11 edges               7 edges                7 edges
trimmed_error                           at most 4                                                                                                                                                                         2.162 %
trimmed_error_stretch                   at most 2                                                                                                                                                                         **2.162 %, missed**
range_high                              at least 4.8               4.966 MHz              5.316 MHz              5.102 MHz              5.249 MHz              7.68 MHz               7.026 MHz    7.264 MHz              5.575 MHz              5.395 MHz
range_low                               at most 3.2                1.972 MHz              2.016 MHz              1.948 MHz              1.985 MHz              2.871 MHz              2.849 MHz    2.731 MHz              2.054 MHz              2.013 MHz
vref_step                               at most 0.6                0.5374 %               0.5368 %               0.5327 %               0.5313 %               0.5435 %               0.5471 %     0.5419 %               0.5494 %               0.5452 %
vref_in_range (slow only)               at least 0                 54.4 mV                55.47 mV               0.9503 mV              122.5 mV               **-12.14 mV, missed**  51.88 mV     **-45.64 mV, missed**  75.56 mV               153.4 mV
wake_first_edge                         at most 1000               645.3 ns               628.9 ns               528.1 ns               598.6 ns               284.8 ns               466.5 ns     302.6 ns               578.7 ns               568.9 ns
wake_settling                           at most 1                  0.001343 %             0.001763 %             0.00165 %              0.00158 %              0.001604 %             0.004104 %   0.003324 %             0.001365 %             0.0003646 %
idd_run (typical only)                  at most 140                41.68 uA               46.2 uA                87.34 uA               92.89 uA               124 uA                 55.4 uA      113.7 uA               53.52 uA               101.4 uA
idd_powerdown (fast only)               at most 500                6.083 nA               7.456 nA               46.25 nA               55.16 nA               410.2 nA               5.834 nA     46.35 nA               21.59 nA               469.8 nA
bias_startup                            at most 500                445.5 ns               414.4 ns               448.6 ns               408.9 ns               348.8 ns               377.7 ns     391.4 ns               373.8 ns               368.2 ns
bias_loop_gain                          at most 0.8                0.5494                 0.5486                 0.5283                 0.5335                 0.5237                 0.5607       0.5239                 0.5264                 0.5138
======================================  =========================  =====================  =====================  =====================  =====================  =====================  ===========  =====================  =====================  =====================

==============================  ======================  ================  ======================  ================  ======================  ======================  ======================  ================  ================
Figure                          ss_cold_low             ss_cold_high      ss_hot_low              ss_hot_high       ff_hot_low              ss_bcs_cold             ss_bcs_hot              ff_wcs_cold       ff_wcs_hot
==============================  ======================  ================  ======================  ================  ======================  ======================  ======================  ================  ================
run.ramp_start_a                -0.00056399             -0.00083994       -0.00054541             -0.0008215        -0.0006593              -0.00067934             -0.00065364             -0.00084875       -0.00083137
run.ramp_start_b                -0.00056451             -0.00083937       -0.00054615             -0.00082135       -0.00065867             -0.00067968             -0.00065445             -0.00084833       -0.00083066
run.ramp_start_a_mv             -0.564                  -0.83994          -0.54541                -0.8215           -0.6593                 -0.67934                -0.65364                -0.84875          -0.83137
run.ramp_start_b_mv             -0.56451                -0.83937          -0.54615                -0.82135          -0.65867                -0.67968                -0.65445                -0.84833          -0.83066
run.f_mid_mhz                   2.8037                  2.8976            2.8111                  2.8613            4.1948                  4.0295                  4.0241                  2.9767            2.9248
run.edges                       7                       7                 7                       7                 12                      10                      11                      7                 7
run.idd_ua                      41.678                  46.199            87.339                  92.89             124.02                  55.401                  113.75                  53.516            101.36
run.duty_pct                    49.469                  49.734            49.467                  49.68             49.533                  49.203                  49.22                   49.843            49.802
range.f_high_mhz                4.9659                  5.3158            5.1022                  5.2495            7.6802                  7.0258                  7.2644                  5.5747            5.3951
range.duty_high_pct             49.031                  49.484            48.989                  49.368            49.06                   48.584                  48.478                  49.674            49.595
range.f_low_mhz                 1.9717                  2.0162            1.9476                  1.985             2.8713                  2.849                   2.7314                  2.0538            2.0129
ladder.vref_end                 0.099401..0.16617       0.10047..0.16802  0.25409..0.42405        0.25747..0.42987  0.2947..0.49214         0.10688..0.17895        0.26971..0.45064        0.11556..0.19337  0.27844..0.46473
ladder.vref_mid                 0.099401..0.1661        0.10047..0.16795  0.25409..0.42387        0.25747..0.42969  0.2947..0.49204         0.10688..0.17892        0.26971..0.45055        0.11556..0.19329  0.27844..0.46453
ladder.settle_max_pct           0.18052                 0.17303           0.09042                 0.094326          0.021098                0.052099                0.028086                0.13063           0.055698
ladder.step_min_pct             0.30123                 0.30292           0.29699                 0.2993            0.11537                 0.21722                 0.29881                 0.23744           0.097221
ladder.step_max_pct             0.53741                 0.53678           0.53273                 0.53132           0.5435                  0.54706                 0.54188                 0.54943           0.54525
ladder.step_7_8_pct             0.47764                 0.4805            0.46739                 0.47139           0.46104                 0.48281                 0.46952                 0.46763           0.44764
ladder.step_15_16_pct           0.46247                 0.46498           0.49983                 0.50407           0.41734                 0.40391                 0.44848                 0.42936           0.43362
ladder.step_31_32_pct           0.42488                 0.42679           0.50122                 0.50557           0.31524                 0.31318                 0.40471                 0.35414           0.33349
ladder.step_63_64_pct           0.36026                 0.35961           0.45944                 0.4653            0.11537                 0.21722                 0.33425                 0.23744           0.097221
ladder.vref_min_mv              99.401                  100.47            254.09                  257.47            294.7                   106.88                  269.71                  115.56            278.44
ladder.vref_max_mv              166.17                  168.02            424.05                  429.87            492.14                  178.95                  450.64                  193.37            464.73
ladder.tail_middle              5.3432e-06              5.4401e-06        1.3749e-05              1.4362e-05        1.8848e-05              7.0554e-06              1.7438e-05              5.986e-06         1.4964e-05
ladder.tail_middle_ua           5.3432                  5.4401            13.749                  14.362            18.848                  7.0554                  17.438                  5.986             14.964
ladder.range_low_mv             45                      45                135                     135               145                     55                      200                     40                125
ladder.range_high_mv            395                     540               425                     630               480                     385                     405                     615               720
ladder.range_margin_mv          54.401                  55.47             0.9503                  122.47            -12.136                 51.881                  -45.642                 75.557            153.44
ladder.vref_top_mv              145.64                  147.26            362.58                  367.52            420.13                  156.76                  394.99                  165.17            396.79
ladder.range_margin_trimmed_mv  54.401                  55.47             62.423                  122.47            59.872                  51.881                  10.007                  75.557            153.44
wake.rise8                      3.2824e-06              3.1797e-06        3.1275e-06              3.1902e-06        2.0458e-06              2.3427e-06              2.114e-06               3.0236e-06        3.0858e-06
wake.fall8                      3.4587e-06              3.3514e-06        3.3033e-06              3.3639e-06        2.1638e-06              2.4647e-06              2.2362e-06              3.1911e-06        3.2561e-06
wake.set5                       2.2064e-06              2.1406e-06        2.0546e-06              2.1379e-06        1.3271e-06              1.5924e-06              1.363e-06               1.4097e-06        2.0575e-06
wake.last_rise                  3.2824e-06              3.1797e-06        3.1275e-06              3.1902e-06        2.0458e-06              2.3427e-06              2.114e-06               3.0236e-06        3.0858e-06
wake.last_fall                  3.4593e-06              3.3519e-06        3.304e-06               3.3646e-06        2.1643e-06              2.4651e-06              2.2367e-06              3.1919e-06        3.2569e-06
wake.last_high_ns               176.94                  172.25            176.54                  174.38            118.52                  122.42                  122.62                  168.29            171.12
wake.last_high_ratio            1.0034                  1.0033            1.0038                  1.004             1.0043                  1.0033                  1.0034                  1.0048            1.0047
wake.sweep_rise                 2.2124e-06..2.2124e-06                    2.0602e-06..2.0603e-06                    1.3306e-06..1.3306e-06  1.5982e-06..1.5982e-06  1.3685e-06..1.3685e-06
wake.sweep_fall                 2.3896e-06..2.3896e-06                    2.237e-06..2.237e-06                      1.4494e-06..1.4494e-06  1.721e-06..1.721e-06    1.4914e-06..1.4914e-06
wake.en_sweep_min_ratio         1.0048                                    1.0048                                    1.0065                  1.0059                  1.0056
wake.first_edge_ns              645.33                  628.89            528.09                  598.59            284.81                  466.49                  302.6                   578.74            568.88
wake.period_error_pct           0.0013429               0.0017627         0.0016497               0.0015801         0.0016038               0.0041045               0.0033236               0.0013649         0.00036459
wake.min_high_ns                176.44                  171.63            175.97                  173.63            118.08                  122.1                   122.31                  167.45            170.27
wake.min_low_ns                 180.23                  173.47            179.76                  175.86            120.31                  126.06                  126.19                  168.5             171.62
wake.min_pulse_ratio            0.98936                 0.99465           0.98934                 0.99359           0.99065                 0.98401                 0.98436                 0.99684           0.99603
pd.idd_avg                      -6.0828e-09             -7.4563e-09       -4.625e-08              -5.5158e-08       -4.1023e-07             -5.8343e-09             -4.6347e-08             -2.1592e-08       -4.6976e-07
pd.clk_max                      7.4654e-10              2.4985e-09        6.8188e-07              5.709e-07         7.6824e-06              7.5556e-10              6.8183e-07              4.136e-08         6.7624e-06
pd.idd_na                       6.0828                  7.4563            46.25                   55.158            410.23                  5.8343                  46.347                  21.592            469.76
pd.clk_max_mv                   7.4654e-07              2.4985e-06        0.00068188              0.0005709         0.0076824               7.5556e-07              0.00068183              4.136e-05         0.0067624
bias.bias_ua                    2.2805                  2.2952            5.0141                  5.0622            6.8446                  2.9772                  6.5438                  2.4536            5.2585
bias.bias_low_ua                2.2805                  2.2805            5.0141                  5.0141            6.8446                  2.9772                  6.5438                  2.4425            5.2185
bias.bias_high_ua               2.2952                  2.2952            5.0622                  5.0622            6.9077                  2.9974                  6.7187                  2.4536            5.2585
bias.bias_supply_pct            0.64407                 0.63995           0.95765                 0.94856           0.92303                 0.68103                 2.6738                  0.45175           0.76119
bias.loop_gain                  0.5494                  0.54859           0.52834                 0.53348           0.52366                 0.56068                 0.52386                 0.5264            0.5138
bias.final_en                   2.2806e-06              2.3059e-06        5.0141e-06              5.0624e-06        6.8427e-06              2.9741e-06              6.5372e-06              2.4539e-06        5.2589e-06
bias.final_ramp                 2.2798e-06              2.2955e-06        5.0142e-06              5.0624e-06        6.8449e-06              2.9779e-06              6.5448e-06              2.4533e-06        5.2582e-06
bias.final_en_ua                2.2806                  2.3059            5.0141                  5.0624            6.8427                  2.9741                  6.5372                  2.4539            5.2589
bias.final_ramp_ua              2.2798                  2.2955            5.0142                  5.0624            6.8449                  2.9779                  6.5448                  2.4533            5.2582
bias.startup_en_ns              366.39                  338.63            373.42                  337.75            284.35                  298.72                  317.27                  302.36            301.66
bias.startup_ramp_ns            445.54                  414.44            448.64                  408.86            348.76                  377.7                   391.37                  373.79            368.23
bias.startup_ns                 445.54                  414.44            448.64                  408.86            348.76                  377.7                   391.37                  373.79            368.23
trim.code                                                                                                                                                                                   26
trim.f_search_mhz                                                                                                                                                                           4.0564
trim.error_m40c_108v_pct                                                                                                                                                                    0.158
trim.error_m40c_120v_pct                                                                                                                                                                    1.388
trim.error_m40c_132v_pct                                                                                                                                                                    2.162
trim.error_27c_108v_pct                                                                                                                                                                     0.597
trim.error_27c_120v_pct                                                                                                                                                                     1.409
trim.error_27c_132v_pct                                                                                                                                                                     1.874
trim.error_125c_108v_pct                                                                                                                                                                    -1.001
trim.error_125c_120v_pct                                                                                                                                                                    -0.42
trim.error_125c_132v_pct                                                                                                                                                                    -0.121
trim.error_pct                                                                                                                                                                              2.162
trim.drift_pct                                                                                                                                                                              2.377
trim.temp_pct                                                                                                                                                                               1.803
trim.supply_pct                                                                                                                                                                             1.259
trim.step_pct                                                                                                                                                                               1.002
trim.duty_pct                                                                                                                                                                               49.552
trim.search_runs                                                                                                                                                                            7
==============================  ======================  ================  ======================  ================  ======================  ======================  ======================  ================  ================

Every block works at every crossing, and every row that holds at every corner
is met at every crossing. The trim search at ff_wcs_cold lands on code 26
with a trimmed error of 2.16% and a worst duty cycle of 49.55%; the design
before the R C windows landed on code 29 there and ran at 8.26 MHz with
10.2% duty at -40 C and 1.32 V (Window against the half-period). Code 0
keeps 48.5 to 49.7% duty at every crossing, and 49.2 to 49.7% with the
crossing's process and passives at -40 C and 1.32 V. bias_startup,
which missed at ss_cold_high and ff_wcs_cold in the last run before the
comparators were zeroed (1471 and 1480 ns), is now 349 to 449 ns everywhere.
The closest to a limit are idd_powerdown at ff_wcs_hot (469.8 nA against
500 nA), range_high at ss_cold_low (4.97 MHz, the slow corner itself), and
ramp_start at ff_wcs_cold (-0.85 mV against 1 mV). vref_in_range, which the
specification names at slow only, goes negative hot at ff_hot_low and
ss_bcs_hot (-12.1 and -45.6 mV) and is 0.95 mV at ss_hot_low: there Vref rises
to 424 to 492 mV at code 127, where the comparator's tail current is more
than 5% off its value at the middle of the Vref span. Over the codes that
parts run at (vref_in_range_hot, up to code 81) the margin holds at every
crossing. oscillates_typical misses at the ss and ff-with-wcs crossings, which
is expected at the untrimmed code 64, and trim_supply, trim_temperature and
trimmed_error_stretch miss at ff_wcs_cold as at the corners, where they are
on the pending list.

Mismatch and trim
-----------------

``make mc-trim`` runs the trim search and its nine temperature and supply
points on 16 fixed-seed mismatch samples at typical and 8 at slow (rows
``trimmed_error_mismatch`` and ``trimmed_error_mismatch_slow`` of
``mismatch/pocket_tick.toml``, at most 4% on every sample), and writes each
sample's corner, code, error and drift to ``build/mc-trim/table.rst``. One
sample at typical took 24 minutes of CPU and 18 minutes on two cores on the
design before its comparators were zeroed, so the whole target takes about 7
hours, and it was not run for the zeroed design. The figures below are from
the five-sample run of the design before the zeroed comparators.
Earlier, the target ran five fixed-seed mismatch samples at typical. ``signoff sim`` draws
samples only for rows that have them, and the trim bench's rows have none, so
``mismatch/pocket_tick.toml`` includes the sign-off configuration and adds a
bench ``trim_mc`` with one sampled row (``trimmed_error_mismatch``, at most 4%
on each of five samples). For each sample signoff switches the models to the
kit's mismatch sections (sg13_lv, rppd and cap_cmim) with seeds 1 to 5, and
``scripts/mc_trim.py`` runs ``scripts/trim_search.py`` on them with two
processes and adds the drift from the trimmed frequency. It refuses a header
without mismatch, so that a sample cannot quietly run at typical. The whole
target took about 11 minutes on two cores for the first build, and two runs
gave the same figures.

The table below is written by ``make mc-trim`` (``build/mc-trim/table.rst``).
error_pct is the worst error against 4.00 MHz over the nine points, and
drift_pct the worst change from the frequency found at 27 C and 1.2 V.

======  ====  ============  =========  =========
Sample  code  f_search_mhz  error_pct  drift_pct
======  ====  ============  =========  =========
1       46    4.0358        1.260      2.136
2       49    4.0280        1.405      2.090
3       45    4.0291        1.662      2.372
4       48    4.0422        1.292      2.097
5       40    4.0414        3.753      4.739
======  ====  ============  =========  =========

Without mismatch the same search at typical finds code 46, 4.0330 MHz, an
error of 1.058% and a drift of 1.72% (``trim`` at typical, extracted core, run
before the comparator's second-stage power-down switch; the model bench's
transistor run now reads 4.0279 MHz at code 46, 27 C and 1.2 V).
Four samples stay within 1.7%. Sample 5 trims to code 40 and reaches 3.753%,
with a drift of 4.74% from its trimmed frequency: mismatch does not trim out
there, and it is the largest error of any run of this design. The row is met
on every sample (limit 4%), and the 2% stretch target is missed on sample 5.
The whole target took 50 minutes on two cores, on a loaded machine.

Real-number model
-----------------

``model/pocket_tick_model.sv`` computes each half-period as a R_s(code, T) +
b(T, VDD) and puts the first rising edge a ready delay plus ramp_k
half-periods after EN rises, because the latch is released into a ramp. A
single wake-up delay per point would be off by up to 60 ns over the code range.
The model bench (``model`` in ``signoff/pocket_tick.toml``,
``scripts/model_bench.py``) fits the parameters at each corner and writes them
to a parameter file:

- R_s is Vref / I_ref at every code, from one transient per temperature of the
  bias and a copy of the ladder with a 0 V source in series with the top of the
  string, at -40, 27 and 125 C and 1.2 V. EN rises at 10 ns, code 0 is held to
  1 us while the bias starts, and the TRIM sources then step through every code
  with a hold of 100 ns. Vref and I_ref are read at the end of each hold and half
  a hold earlier, and the bench stops if R_s moved by more than 0.02% between
  the two. Between these temperatures R_s is quadratic.
- a and b come from whole-circuit runs (bias and ladder schematics, extracted
  core) at codes 16 and 110, at -40, 27 and 125 C at 1.2 V and at 1.08 and
  1.32 V at 27 C. Each half-period is half the mean of periods 4 and 5 after
  EN, where the trim bench starts to count (its ``FIRST_PERIOD``). Every run of
  the bench is timed over these two periods.
- The ready delay and ramp_k are the line first edge = ready delay + ramp_k x
  half-period through the two codes at each of the five points.
- Between the five points, a, b, the ready delay and ramp_k are quadratic in
  temperature at 1.2 V plus a quadratic supply term at 27 C, with no cross term.

The bench then runs the model in Icarus at every code and the nine temperature
and supply points, trims it with the trim search's own search at 4.04 MHz, and
runs the whole circuit at codes 0, 64 and 127 at the corner and at the nine
points of the model's trimmed code. The error is f(model) / f(transistors) - 1
over these twelve points, and t_wake is taken at the corner's own temperature
and supply and the trimmed code. The bench also reads the committed parameter
file of its corner in ``model/params``, which the logic bench uses, and
computes from the model's equations the worst \|f(fitted) / f(committed) - 1\|
over every code at the five fit points (``params_drift_pct``). A missing or
unreadable committed file stops the bench before its first run.
``make model-check`` runs the bench at the three corners and then copies the
fitted files to ``model/params``, so you must run it again after every circuit
change.

R_s is not taken from an operating point per code, because an operating point
can converge to a false state with no error. The ladder at ff, -40 C and code
68 printed Vref = 0.15625 V, where a settled transient gives 0.154655 V, and
this put the model 1.71% off the circuit at that code. At typical the
transient agreed with the earlier operating points within 0.0021% at every
code and temperature (model bench at one corner, the design before its
comparators were zeroed), and each of its three runs takes about as long as
the 128 operating points that it replaces. Before the fit, the bench checks
that R_s rises by a regular step with code at every temperature: every step
positive and at most twice the median step, and every code within half a
median step of the least-squares sum of an offset and seven binary segments.
The false code 68 sat 2.4 steps off. ``tests/test_model_steps.py`` runs the
same check on every committed parameter file.

The model is compared with the whole circuit at 34 points: codes 0, 64 and 127
at the corner, the trimmed code at the nine points, and eleven codes at each
of -40 C and 125 C at 1.2 V (every 16th code, code 127 and the trimmed code's
two neighbours). Code 16 is a fit code, so the model matches the circuit there
by construction. The codes at the temperature ends do not get runs of their
own: the four fit runs at codes 16 and 110 at those points carry on after
their fifth period and step the TRIM inputs through the other codes, and the
trimmed code's runs there step on to its neighbours. After each change the
period in progress and one more period are left out and the next two periods
are timed; the first full period after a change was up to 0.34% long, and the
next one within 0.002% of a run from EN. A run with too few edges in a hold is
repeated once with every hold 1.6 times as long.

====================  ======================  =====  ================================================
Row                   Figure                  Limit  Purpose
====================  ======================  =====  ================================================
model_agreement       ``error_pct``           1.5%   the specification's agreement
model_agreement_aim   ``error_pct``           0.6%   holds the model to the 0.5% that it aims at
model_params_current  ``params_drift_pct``    0.1%   the committed files match the circuit's own fit
====================  ======================  =====  ================================================

The figures below come from ``make model-check`` on the extracted core with
the zeroed comparators and their R C windows started from Q, with the bias and
ladder schematics, over the 34 compared points.

======= ============ ======== ========= ============ ========================= ==========================
Corner  Trimmed code a (pF)   b (ns)    Worst error  Worst point               t_wake, model / circuit
======= ============ ======== ========= ============ ========================= ==========================
typical 45           4.291    -112.06   0.856%       code 45, -40 C, 1.08 V    481.0 / 483.6 ns
slow    23           4.693    -133.15   1.100%       code 23, -40 C, 1.08 V    532.9 / 543.8 ns
fast    73           3.892    -92.35    0.939%       code 0, -40 C, 1.2 V      355.3 / 377.3 ns
======= ============ ======== ========= ============ ========================= ==========================

The model stays within the specification's 1.5% but not within the 0.6% that
the row ``model_agreement_aim`` asks, which the unzeroed design met (0.20,
0.12 and 0.41% in the table below, from an earlier run). With the
bias-timed windows the model was 3.58, 2.42 and 3.66% off (the whole run at
commit d283e12): each window sampled a Vref that was still recovering from a
dip with R_s times its filter, so the sampled error moved with the code and
the half-period was no longer a line in R_s (Window against the half-period).
What is left is largest at -40 C and 1.08 V. The committed parameter files
are this run's fit. The row ``model_agreement_aim`` stays listed
in ``signoff/pending``. Earlier run, before the zeroed comparators:

======= ============ ======== ========= ============ ========================= ==========================
Corner  Trimmed code a (pF)   b (ns)    Worst error  Worst point               t_wake, model / circuit
======= ============ ======== ========= ============ ========================= ==========================
typical 46           4.249    -110.44   0.202%       code 46, 125 C, 1.08 V    332.0 / 331.9 ns
slow    23           4.650    -130.82   0.116%       code 0, -40 C, 1.08 V     433.2 / 428.4 ns
fast    75           3.849    -91.52    0.405%       code 75, 125 C, 1.08 V    266.9 / 261.1 ns
======= ============ ======== ========= ============ ========================= ==========================

In both tables a and b are given at 27 C and 1.2 V. In the earlier run, at
typical and fast the worst point is
125 C and 1.08 V, where the supply term differs from the one fitted at 27 C.
ramp_k at 27 C and 1.2 V is 0.957 at typical, 0.971 at slow and 0.937 at fast.
The model's t_wake is within 0.3 ns of the circuit at the twelve points
wherever temperature or supply stays at 27 C or 1.2 V. Where both are away
from it, the model is off by 4.3 to 8.1 ns (8.07 ns at slow, 125 C and
1.32 V), because the surface has no cross term.

In the same run ``params_drift_pct`` read 0.104%, 0.084% and 0.130% at
typical, slow and fast against the files committed before it, which were timed
from period 2 on. The run then replaced them, so the committed files now match
its fit exactly, and the CI run at commit c9aab4f read 0.0000% at every
corner. A corner took 3 min 49 s (typical) to 4 min 21 s (fast) with
three ngspice runs at a time, and the whole ``make model-check`` took
12 min 21 s, one corner after another. ``make logic`` on the new files gives
the same code in every case and passes all 808 checks of its 20 cases (code 0
of fast_hot_code_0 now counts 8157).

The first run at typical took 5 min 10 s on a loaded machine, because the three
string runs held every worker while the two 27 C runs that size the other runs
waited. The 27 C runs now start first, the string runs share the third worker,
and each other run is sized from them (or from the fitted model, at the nine
points) with 8% margin, and lengthened by 1.6 times when it holds too few edges.

Earlier versions of the model and its bench had these faults:

- The specification's 1.5% row passed a model with no supply term. A copy of
  each fitted file whose 1.08 V and 1.32 V values of a, b and the ready delay
  are those of 1.2 V still reads 0.730%, 0.918% and 0.721% at typical, slow and
  fast (the twelve points of the run above, in Icarus), because the supply
  term is small against 1.5%. The row ``model_agreement_aim`` fails that copy
  at every corner. A copy without the temperature terms reads 3.05 to 4.75%.
- Nothing compared the committed parameter files, which the logic bench reads,
  with the fit of the same run, so a circuit change could leave them stale
  without a failure. ``params_drift_pct`` and ``model_params_current`` now do.
- Every frequency was timed from period 2, which is still 0.045% long at fast,
  code 0, 125 C and 1.32 V and 0.094% long at 1.08 V (one-off runs that are
  not kept in the project). The centre runs averaged periods 2 to 6 and the
  other fit runs took period 2 alone, so the fit points did not share one
  window. Every run now holds six rising edges and is timed over periods 4 and
  5, and the two centre runs start at 3.2 us. The runs are about twice as long,
  and a corner takes about 4 min against 1.5 to 1.8 min before.
- The first edge was the ready delay plus one half-period, but the circuit's
  first edge grows by only 0.957 half-periods over the code range at typical
  (ramp_k above), so t_wake was 9.6 ns (3.2%) long at fast and code 127. With
  ramp_k fitted it is 5.7 ns long there, and the rest is the missing cross
  term.
- The SystemVerilog model took a repeated key without a message, and the later
  line set the frequency. It now stops with ``$fatal`` (case
  ``tests/cases/model_repeated.params``).
- A garbled number in the string runs' log raised a bare ``ValueError``. The
  bench now stops with a message that quotes the code, vref and iref as read.

The bench's Icarus testbench first handed the parameter file's path to the
model through a string parameter of its own. Icarus 13 rejects a string
parameter override whose value is another parameter ("Unable to bind
variable"), and its ``-P`` option reaches only the top level, so the path now
arrives as the macro ``MODEL_PARAMS``, which expands to a literal. A literal
override of ``PARAMS`` works as it should.

The planted fault ``reset_switch_weak`` draws both capacitor reset switches
0.5u/2u instead of 2u/0.13u, which leaves a residue on each capacitor when its
ramp starts. ``ramp_start_a`` reads 8.0, 1.04 and 52.8 mV at typical, slow and
fast under it (``signoff run signoff/pocket_tick.toml --only faults``). The
model bench at typical under the same patch fits a = 5.025 pF and b =
-169.47 ns, trims to code 59, and reads an error of 4.19%. That model bench
run was made before the repairs below (periods 4 and 5, the first-edge slope)
and was not repeated after them. In the CI run at commit c9aab4f the fault
failed its row again at all three corners, 1.04 to 52.8 mV (faults check of
``signoff/pocket_tick.toml``).

Trim logic
----------

``logic/pocket_tick_trim.sv`` finds the trim code at test. The datasheet
(Production trim) describes its pins, parameters and the production procedure;
these notes keep how it is built. The window, the target and the waits are set
in clk_ref cycles from ``REF_KHZ``, so they keep their length in time at other
tester clocks, and elaboration stops with an error outside 20 to 10,000 kHz in
both Icarus and Yosys. ``AIM_KHZ = 4000`` gives a target of exactly 4096.

A start raises ``en_osc`` and waits 16 us (16 cycles at 1 MHz, 160 at 10 MHz),
well past the 1 us wake-up. If CLK has not given two edges by then, the search
ends there with ``error``. Otherwise it sets the bits from the MSB down,
starting from code 64, and keeps a bit when the count exceeds the target, because a higher code gives a lower
frequency. That leaves the highest code still above the target. A final window
counts code + 1 (none after code 127), and the nearer of the two is kept, with
the lower code on a tie. If every bit was dropped, code 0 has not been counted,
so it gets a window of its own first. Each window follows 4 us of settling
on its new code, so a search takes at most nine windows and about 9.3 ms.
The final window always recounts a code that the bits already counted, because
code + 1 is the trial at which the lowest dropped bit was tried. It is kept
because the pocket-tick architecture (Trim logic) specifies it, and it costs
about 1 ms a search.
``en_osc`` falls with ``done``, because the search owns the oscillator only
while it counts, and the chip's own enable runs it at the trimmed code after
that. The code is held until reset or the next start.

Four things stop a search early or mark it:

=================================  =================================================
Event                              Result
=================================  =================================================
count passes 8191 in any window    the counter saturates, the search goes on, and
                                   ``error`` is set with ``done``
no CLK edges 16 us after start     ``done`` and ``error``, ``en_osc`` low, code 64,
                                   before any window opens
no count 16 us after a window      ``done`` and ``error``, ``en_osc`` low, code 64
                                   (an oscillator that stopped)
start while busy                   ignored
=================================  =================================================

The window enable enters the oscillator domain through two flops, and the
count returns by a toggle that crosses back through two flops. The count and its
overflow flag are still from that toggle until the next window opens, so they
are taken without synchronisers. The oscillator-domain flops are cleared at
once while rst_n or ``en_osc`` is low and released through two osc_clk flops,
because CLK runs on for up to half a period after ``en_osc`` falls. The
released reset crosses back through two clk_ref flops and tells the tester
domain that CLK is running. The tester domain has its own synchroniser too.
Both the wake wait and the time-out are at least 4 clk_ref cycles, because a
count or the first edges need three clk_ref edges to cross.

Trim logic bench
----------------

``make logic`` (``scripts/logic_bench.py``, bench ``logic`` of
``signoff/pocket_tick.toml``) builds ``benches/pocket_tick_trim_tb.sv`` with
``iverilog -g2012`` once for each case and runs it with ``vvp``. The testbench
drives the model from the logic's ``code`` and ``en_osc`` and computes its own
reference from the model's ``frequency_hz`` at every code. A gated count of
N periods can read floor(N) or ceil(N), so the reference takes every choice of
the two in every window and accepts any code and error flag that one of them
gives. The counts allow for the model's half-periods being delays at 1 ps.
Each window is checked for its length (1024 cycles), a steady code, a trial
code that the reference can reach in that window, and a count within one of
the model's. The placed cases set the model's ``SCALE`` from a first run that
prints the typical model's frequencies. Every case also counts unknown output
bits while reset is asserted and after it is released, first with the
oscillator stopped, and ``reset_unknowns`` is their sum. A case that misses
stays in the run and is printed by name. A build error, a crash or a run past
its cycle watchdog (12 windows a search, 200 a run) fails the bench.

Two cases replace the model with a stand-in oscillator in the testbench, whose
period is set exactly at every code, so that a count can be made exact. Before
the cases run, the bench reads the logic into Yosys (``read_slang`` and
``proc``) and checks from the netlist that every flop is reset by its own
domain's synchronised reset (``osc_reset_n`` or ``ref_reset_n``), apart from
the two stages of each synchroniser. Each flop that is not is a failure.

The table below comes from ``make logic`` at commit 0e98760, against the model
and its parameter files of commit 47d2ed2. The netlist check found no flop with
the wrong reset, and every case passed: ``failures = 0`` and
``reset_unknowns = 0`` over 28 cases and 1060 checks, in 52 s on one core. The frequencies are the model's at 27 C and 1.2 V unless a
case names its corner's own temperature and supply. "Allowed" lists what the
reference accepts.

===================  =================================================  ============  ==========
Case                 Set-up                                             Result        Allowed
===================  =================================================  ============  ==========
typical              typical model                                      code 46       46
slow                 slow model                                         code 23       23
fast                 fast model                                         code 75       75
slow_cold            slow model at -40 C, 1.08 V                        code 20       20
fast_hot             fast model at 125 C, 1.32 V                        code 74       74
fast_hot_code_0      fast model at 125 C, 1.32 V, aim 8000 kHz, so      code 0        0
                     every bit drops; code 0 counts 8155
near_code_0          aim between codes 0 and 1 (SCALE 1.576)            code 0        0
above_code_0         aim above code 0                                   code 0        0
near_code_127        aim between codes 126 and 127                      code 126      126
below_code_127       aim below code 127, no final window                code 127      127
between_codes        aim halfway between codes 50 and 51                code 50       50, 51
exact_4096           ``AIM_KHZ = 4000``, 4.000 MHz at code 64           code 64       64
overflow_9mhz        9 MHz at code 127, every count saturates           127, error    127
held_off             oscillator never enabled                           done, error   no window
busy_start           four starts while busy                             code 46       46
reset_phases         reset in a window, released at eight phases of a   all eight     46
                     running CLK, then a new search                     found 46
reset_stopping       reset in a CLK high phase, released while CLK is   code 46       46
                     still high
load                 load when idle, while busy (ignored) and after     37, 46, 99    37, 46, 99
                     a search, then reset
clk_ref_250khz       typical model, 250 kHz tester clock                code 46       46
clk_ref_10mhz        typical model, 10 MHz tester clock                 code 46       46
clk_ref_100khz       typical model, 100 kHz tester clock                code 46       46
clk_ref_20khz        typical model, 20 kHz tester clock                 code 46       46
late_start           fast model, CLK held off until 200 cycles past     error, then   no window,
                     the wake wait, then a search                       code 75       then 75
stop_late            CLK stops 500 cycles into the second window, the   time-out,     64, no
                     next start's CLK comes 20 cycles past the wake     error, then   window,
                     wait, then a search                                code 46       then 46
stop_mid_1mhz        CLK stops 500 cycles into the second window, then  time-out,     64, then 46
                     a search                                           then 46
stop_mid_10mhz       the same at a 10 MHz tester clock                  time-out,     64, then 46
                                                                        then 46
overflow_then_clean  stand-in at 10 MHz, every count saturates, then    127, error,   127, then 46
                     the model                                          then 46
tie                  stand-in with exactly 4096 counts at code 40 and   code 40       40
                     4000 at code 41, target 4048 (``AIM_KHZ = 3953``)
===================  =================================================  ============  ==========

In held_off and in both late starts, ``done`` and ``error`` rise 17 clk_ref
cycles after start (16 cycles of wake wait and one to register them) and no
window opens. Every time-out leaves code 64, and ``done`` rises 17 cycles after
the window closes at 1 MHz and 161 cycles at 10 MHz. In exact_4096 both
windows at code 64 read exactly 4096, and the bit is dropped. In tie the final
window at code 41 reads 48 under the target, exactly as far as code 40 reads
above it, and code 40 is kept.

Trim logic flow
---------------

``make flow`` runs ``flow/run.sh``, which calls the stock OpenROAD flow's
Makefile in ``$FLOW_HOME`` for ihp-sg13g2 with ``flow/config.mk`` and
``flow/pocket_tick_trim.sdc`` and keeps every product under ``build/flow``,
and then ``scripts/flow_bench.py`` (bench ``flow``), which reads the results.
Synthesis reads the SystemVerilog through slang (``SYNTH_HDL_FRONTEND``). The
flow repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
with a hold margin of 0.1 ns. The clock tree has clusters of 8 and a buffer
distance of 100 um, the tracks lie on the cells' 0.48 um by 0.42 um grid on
Metal1 to Metal5, and the global router's layer adjustment is 0.3.

osc_clk is constrained at 10 MHz, above the 8 MHz that code 0 reaches at the
fast corner, and clk_ref at 10 MHz, the fastest tester clock that ``REF_KHZ``
accepts, with 20 ns input and output delays. Every path between the two clocks
is held to 100 ns with no hold check, which covers ``en_osc`` to the clear of
the oscillator domain's synchroniser. rst_n is a false path, and the
synchronised resets are timed for recovery and removal in their own domains. The bench takes the
last router pass's violation count from the route log, then times
``6_final.odb`` with its extracted SPEF in OpenSTA, one corner at a time, with
``set_timing_derate -early 0.95`` and ``-late 1.05``. The figure of each corner
is the worse of its setup and hold slack, both of which include recovery and
removal.

===========================================  =========
Figure (``make flow``, run below)            Value
===========================================  =========
cells after synthesis (flops)                734 (95)
cells after the flow, fill excluded          871
die area                                     45,401 um2
detailed-route violations                    0
setup slack at slow                          76.958 ns
hold slack at slow                           0.4532 ns
setup slack at fast                          78.620 ns
hold slack at fast                           0.0769 ns
===========================================  =========

The figures come from ``make flow`` with clk_ref at 10 MHz, which took 268 s on
two threads (flow and both timing runs). The worst setup path now runs from
``start``, with its 20 ns input delay, into the timer, where it was an
osc_clk path of about 96 ns with clk_ref at 1 MHz. The worst removal check is
``osc_reset_n`` into the overflow flag (0.572 ns at slow), and ``en_osc``
reaches the synchroniser's clear with 98.8 ns of its 100 ns to spare. Synthesis
merges ``en_osc`` with ``busy``, which always carries the same value, so the
clear still comes from one flop.

The first flow run with a hold margin of 0.2 ns stopped in the clock-tree step
with RSZ-0060 (maximum buffer count), after 154 hold buffers for 100 endpoints.
The margin is 0.1 ns again, which leaves 0.070 ns at fast once the 5% derate
is applied, because the derate moves the launch and capture clocks apart.

Failures met in the logic bench
-------------------------------

Icarus cannot pass a string parameter of the testbench on to the model's
``PARAMS`` (elaboration stops with "Unable to bind variable"), so the
parameter file is given as the macro ``MODEL_PARAMS`` on the iverilog command
line, and only the real-valued ``SCALE``, the temperature, the supply and the
aim are overridden with ``-P``. A ``case`` statement on a string never matched
in Icarus either, so the testbench picks its case with an ``if`` chain.

The first reference added 0.5 ps to each half-period before a cast to an
integer, which rounds already. Each period was then up to 1 ps long, and the
exact-4096 case allowed 4095 as well as 4096. The extra rounding was removed,
and that case now allows 4096 alone.

A bench that judged only the final code passed a copy of the logic that keeps
a bit at a count equal to the target (``>=`` in place of ``>``), because the
exact-4096 case ends on code 64 either way. Each window's trial code is now
checked against the codes that the reference reaches in that window, and that
copy fails in seven checks. A copy whose counter wraps fails in 16 (the
planted fault ``counter_wraps``), one that takes the farther code in the final
choice in 23, one that counts no code 0 window in nine, and one that restarts
on a start while busy in ten. These copies ran against a stand-in model with
the model's interface.

Late oscillator start
---------------------

The first trim logic reset its oscillator-domain flops from rst_n alone, and
nothing told the tester domain that CLK was running when a window opened. The
time-out caught only an oscillator that was still stopped when the window
closed. With CLK held off until 200 cycles into the first window (fast model,
27 C), code 64 read 3599 against the model's 4476 to 4477, and the search ended
on code 64 instead of 75 with ``error`` low. After a search that timed out, the
window and counter flops stayed frozen with the window seen as open. A new
start whose CLK woke 20 cycles into the first window then saw no window open,
carried on from the old count (5808 against 3607 at code 64) and ended on code
65 instead of 46, again without ``error``.

The oscillator domain is now cleared while ``en_osc`` is low, as well as by
rst_n, and its released reset comes back through two clk_ref flops. If it has
not arrived by the end of the wake wait, the search ends with ``done``,
``error`` and code 64 before a window opens. ``en_osc`` is a flop output, so
the clear has no glitches. Its release reaches only the two synchroniser
stages, on a path held by the 100 ns crossing constraint, and the synchronised
reset is still timed for recovery and removal within osc_clk. The cases
late_start and stop_late now end with ``error``, and the next search finds 75
and 46. The first logic misses 11 checks in each of them, and 2 in held_off,
which now expects no window. An oscillator that stops and starts again before a
window closes still gives a short count without ``error``.

Time-out at slow tester clocks
------------------------------

The time-out was ceil(16 ``REF_KHZ`` / 1000) cycles, which is 2 cycles at
125 kHz and below. A count needs three clk_ref edges after the window closes,
so every search timed out there (code 64 with ``error`` at 100 kHz and 20 kHz).
The wake wait and the time-out now last at least 4 cycles, the timer is sized
from the longer of the window and the time-out, and ``REF_KHZ`` is checked at
elaboration to lie between 20 and 10,000. The SDC now sets clk_ref at 10 MHz,
the top of that range, with 20 ns input and output delays, so the whole range
is timed. Both slow clocks then find code 46.

Logic bench gaps
----------------

Six wrong copies of the logic passed all 20 earlier cases, because no case
checked the code after a time-out, started again after an error or an
overflow, reached an exact tie, or stopped CLK inside a window at a fast tester
clock, and nothing looked at how the flops are reset. The cases stop_mid,
overflow_then_clean and tie and the netlist check were added. Against the
present logic, each copy now fails the bench (``scripts/logic_bench.py`` on a
copy of the project):

===========================================  ====================================
Copy                                         Result
===========================================  ====================================
time-out leaves the trial code               3 misses (code 32 after the time-out)
start does not clear ``error``               5 misses
upper code wins a tie                        2 misses (tie ends on code 41)
``ready_seen`` renewed when the count is     8 misses (stop_mid_10mhz counts
taken                                        short by one or two)
window and counter flops reset from rst_n    6 netlist failures
overflow not cleared as a window opens       passes
===========================================  ====================================

The last copy cannot fail, because the clear on ``en_osc`` now resets the
overflow flag between searches and ``error`` holds it within one, so the copy
behaves exactly as the logic does. Applied to the first logic, the same change
fails overflow_then_clean. The planted fault ``counter_wraps`` now fails 17
checks, 16 in overflow_9mhz and one in overflow_then_clean.

Period jitter
-------------

The ``jitter`` bench estimates the RMS period jitter at 125 C, at each
corner's process and supply, from ``.noise``. Each corner runs at the code
that it trims to (46 at typical, 23 at slow and 75 at fast, picked in the deck
by the supply). A 1.6 us transient of the whole circuit with the drawn core
gives that corner's own constants: the period, the ramp time from the release
of C_A to its crossing, the comparator's decision time (from the crossing to
its second stage at half supply), the ramp slope at the crossing, the timing
capacitance (charge current over slope) and R_x (its drop over the charge
current). A copy of the bias and ladder with the comparators gives the noise,
and a noiseless network of delay lines in the same deck turns it into period
error:

- Vref is compared at both crossings of a period, half a period apart, so its
  low-frequency noise adds twice in amplitude, and the part above 1/period
  adds as the root of two.
- The charge current acts through R_x at the crossing and through its
  integral over the ramp on C_t. The bias noise that Vref and the charge legs
  share cancels below about 1/ramp time, as it does in the oscillator, because
  the half-period follows the ratio of the two currents.
- The comparator decides about 15 ns after the crossing, long before it
  settles. Until then it acts as one pole, and the crossing reaches its
  decision threshold about one time constant later, so the noise at its input
  is low-passed with a time constant equal to the decision time, not over the
  comparator's whole small-signal bandwidth.

Each term is printed in % of the period. ``vref_pct`` and ``charge_pct`` come
from a copy of the ladder whose mirror and cascode gates are held at AC ground
by 1 F, so they carry only each leg's and the string's own noise.
``bias_pct`` is the shared noise that is left after it cancels. Noise is
integrated from 20 kHz, the lowest frequency that a record of 200 periods
resolves, to 10 GHz. ``rppd_noise_ratio`` reads 1 at every corner, so rppd
makes its thermal noise in ``.noise``.

``jitter`` at the three corners (one ``signoff sim`` with
``--corner typical,slow,fast -j 1``, 150 s on one core), an estimate from
``.noise``:

==================  =======  =======  =======
Figure              typical  slow     fast
==================  =======  =======  =======
period_ns           250.80   251.06   249.46
ramp_ns             108.23   104.66   110.36
decision_ns         14.81    17.49    12.52
slope_mv_ns         1.453    1.109    1.929
ct_pf               4.074    4.456    3.695
rx_kohm             32.21    34.84    29.56
comparator_pct      0.0614   0.0784   0.0480
vref_pct            0.0664   0.0787   0.0562
charge_pct          0.0697   0.0840   0.0573
bias_pct            0.0264   0.0329   0.0230
reset_pct           0.0143   0.0178   0.0113
rx_pct              0.0424   0.0531   0.0335
period_jitter_pct   0.126    0.154    0.103
==================  =======  =======  =======

The first bench read 0.302%, 0.289% and 0.333% (``signoff run`` of
``.ci/run``). It used the typical constants at every corner, added Vref as
the root of two, and read the comparator's noise at its output over its DC
gain. It also counted Vref twice: the comparator's other input sat on the live
Vref, so the comparator's input-referred noise held Vref's noise as well
(0.223% for the comparator alone, against 0.086% against a quiet Vref, at
typical with a rectangular average over the decision time). The shared bias
noise was counted once in Vref and once in the charge current, where it
cancels (0.234% and 0.248% alone, 0.122% together, same run).

The first cut of the repair averaged the comparator's input over a rectangular
window of its decision time (noise bandwidth 1/(2T) against 1/(4T) for the
pole) and read 0.161%, 0.197% and 0.129%. The transient cross-check below came
out well under that, and the one-pole weight replaced it.

The stretch row (at most 0.1%) is not met at any corner, and slow is the
worst. No single term sets it. At slow the charge legs' own current noise
(0.084%), Vref's own noise (0.079%) and the comparator's input noise (0.078%)
lead, then R_x's thermal noise (0.053%), so each would have to fall by about a
third. Every term is a noise voltage over the ramp slope, which is lowest at
slow (1.11 mV/ns). A larger unit current at the same R_s, R_x and C_t keeps
the period, because the current cancels, and raises Vref and the slope with
it. That lowers the comparator and R_x terms in proportion and the legs' own
terms as the root of the current, as far as the comparator's input range and
the legs' headroom allow (Vref already reaches about 0.48 V at code 127 and
125 C with ff MOS). Source degeneration of the ladder's PMOS
legs with rppd lowers the legs' and the Vref leg's own current noise, for
drain headroom at 1.08 V. A wider input pair at a higher tail current lowers
the comparator's input noise, and adds capacitance on the sense nodes, which
the range rows feel. None of these was tried.

Two failures of the bench itself: with the noise network on nodes at tens of
kV the transient stalled (not done after 11 minutes, against 23 s without the
network), and once AC-coupled it stopped with "Timestep too small" at 1.14 us.
The network is now fed only for the noise runs, through a parameter that an
``alterparam`` sets after the transient, and the bench takes 35 to 65 s per
corner.

Transient-noise cross-check
---------------------------

``make jitter-check`` runs ``benches/jitter_check.sp`` through
``jitter/pocket_tick.toml`` at typical and 125 C, outside CI. The deck sizes
seeded ``trrandom`` sources from noise runs of the same blocks, then runs the
whole circuit with the drawn core for 122 periods after 1 us, and
``scripts/period_jitter.py`` prints the RMS of 120 periods with a 95%
confidence interval. The interval takes the periods as independent Gaussian
draws (chi-square with 119 degrees of freedom, about -11% and +15%).

The sources are white and held for 2.5 ns:

- One source in series with VREF stands for both comparators' input noise and
  both R_x, because only one comparator decides at a time. Its density gives
  the same variance through the decision-time pole as the comparator's own
  spectrum, plus 4kT R_x (46.8 nV/rtHz).
- Vref's own noise, the quiet ladder's density at 500 kHz (72.5 nV/rtHz)
  through a pole at the frequency where it has fallen by 3 dB (5.64 MHz), is
  also in series with VREF.
- A current beside each charge leg carries the quiet leg's density at 1 MHz
  (1.11 pA/rtHz).

The shared bias noise, kT/C and the flicker noise below the sizing
frequencies are not in the transient. A hold of 1 ns set a breakpoint every ns
and took 224 s for 1.2 us, against 39 s with 2.5 ns, which lowers the noise
through a 15 ns pole by about 3% in RMS. A 10 Ohm resistor before the VREF
sources breaks the loop of capacitors and sources that stopped the first run
with "Timestep too small" at EN. wrdata writes 15 digits, because at 10 the
steps after a breakpoint printed as repeated times, which the record check of
``scripts/waveform.py`` refuses.

Both figures are estimates, at typical and 125 C:

=====================================================  ===============================
Estimate                                               Period jitter
=====================================================  ===============================
``.noise``, every term (``jitter`` at typical)         0.126%
``.noise`` arithmetic on the transient's own sources   0.121% (computed)
transient, 120 periods (``make jitter-check``)         0.0979% (95%: 0.0868 to 0.1121%)
=====================================================  ===============================

The computed line takes the three white sources above through the bench's
network (pole, delay line, ramp integral and R_x) in a short numerical
integration, so it differs from the transient only in how the circuit
averages the noise. The transient reads 19% lower, just outside its interval,
so the comparator averages its input over somewhat more than its decision time
as the bench models it, and the ``.noise`` figure errs high. With the
rectangular average of the first cut the same sources gave about 0.15%. The
check took 17 to 20 minutes of one core. A second run gave the same figure to
every digit, because the run's seed stays 1 (``--seed`` draws other samples
only for rows that have them, and this row has none).

Offset out of the half-period
-----------------------------

Every voltage error at a comparator's input becomes a time error C_t V / I_ch,
and the constant-gm current moves about 2.5 times from -40 to 125 C, so an
offset that the trim removes at 27 C comes back as drift. Each comparator is
therefore zeroed while its own capacitor is held in reset, and both are zeroed
while the ready delay holds the core.

The plan stored the offset at the second stage's input alone, with the first
stage open and D2 settling on the coupling capacitor. That does not settle in
time: D2 is the first stage's output node, about 1 MOhm, so with 0.1 pF on it
the time constant is near 100 ns, against a window that must end within the
shortest half-period (62 ns at code 0 and fast). The built scheme closes the
first stage in unity gain instead and keeps the coupling capacitor:

- While AZ is high, the pair's INP-side gate GP is taken off the sense node
  (XSP) and tied to VREF (XSR), and D2 is tied to the INN-side gate GN (XSF),
  which holds the result on XCAZ (0.5 pF). GN then sits at Vref plus the
  offset of the pair and the load, and the loop settles with gm / C, which the
  constant-gm bias holds nearly flat over temperature.
- D2 reaches the second stage through XCC (0.2 pF), whose gate G2 is tied to
  OUTB (XSG) while AZ is high. G2 then rests at the second stage's own trip
  point, and that trip point corresponds to D2's zeroing level, so the
  systematic difference between D2 and the load's diode voltage drops out
  (the failure of a plain unity-gain zeroing in the plan's review).
- When AZ falls, XSR, XSF and XSG open together. GP goes back to the sense
  node two slow inverters later, so VREF and the sense node are never joined,
  and OUT stays clamped two inverters more, until D2 has left its zeroing
  level. A half-size dummy on GN takes back most of XSF's channel charge.

The window starts on the comparator's own Q edge, two gates before its
capacitor is put in reset, and ends when a 0.5 pF MIM capacitor, precharged to
VDD, has run down through 81 kOhm of rppd to the threshold of an inverter. It
therefore keeps its share of the R C half-period over the passives corners and
temperature (Window against the half-period). Each window runs on the other
phase's enable (PBB for comparator A, PAB for B), which is low while HOLD is
high.

The first windows were timed by bias units discharging a small capacitor, so
that they scaled with the unit current as the comparator's delays do. With one
unit on 50 fF, on the core bench (schematic, ideal charge currents and Vref at
code 64), the window lasted 36.7 ns at typical, 22 ns at fast and 57 ns at
slow, against half-periods of 108 to 165 ns there, and the value stored on GN
repeated from cycle to cycle within 0.1 mV.

The first ``make model-check`` on the extracted core put the model 4.96% off
the circuit at code 0, -40 C, 1.2 V at typical, where the circuit ran at
7.20 MHz, and 1.28% off at code 0, 27 C. A copy of the whole-circuit deck with
the comparator's nodes saved (typical, -40 C, core extracted) showed why:
the window lasted about 70 ns there, longer than code 0's half-period of about
69 ns, so comparator A's AZ fell only when its own ramp began. It then started
the ramp with D2 at 54 mV and OUTB at 0.46 V instead of near VSS and VDD, and
its crossing-to-SET delay was 17.8 ns against 20.8 ns at code 16, which the
model's line through codes 16 and 110 cannot follow. Three attempts on the
window followed:

1. One unit on 30 fF: it still lasted 54 ns there (same deck).
2. Two units on 45 fF: 37 ns there, and the comparator left its zeroing state
   before the ramp (D2 at 4.9 mV and OUTB at 1.17 V at its start), and
   ``make model-check`` put the model within 1.42, 1.46 and 1.24% at the three
   corners. But the whole signoff run of ``.ci/run`` on a clean clone at
   commit b93efec then gave a trimmed error of 4.30% at typical and 4.39% at
   fast, both at 125 C and 1.08 V, with the supply term grown to 2.9% and
   2.0%, and at ss MOS with bcs passives the core gave no edge at all at
   125 C and 1.08 V. The window there, shortest where the unit current is
   largest, no longer let the zeroing settle.
3. Back to one unit on 50 fF, which the trim bench had passed at every corner
   (2.00, 2.91 and 1.12%), with the model rows ``model_agreement``,
   ``model_agreement_aim`` and ``model_params_current`` listed as missed in
   ``signoff/pending``.

A bias-timed window spans the unit current's range over corners and
temperature, about 3 to 1, while the zeroing loop settles with gm / C, which
the constant-gm bias holds nearly flat, and the half-period follows R C. The
window is now timed by an rppd resistor and a MIM capacitor (Window against
the half-period).

The zeroed threshold is measured by ``benches/threshold.sp``: after a zeroing
window the sense input ramps through Vref at 0.01 and then, after a second
window, at 0.02 mV/ns, through 1 kOhm, and the two trip levels are
extrapolated to a static input. Through 33 kOhm the pair's kickback made the
comparator chatter around its threshold, so the bench drives it stiffly. The
bench runs the comparator alone on the schematic, with the bias and ladder at
the corner's trimmed code, at -40, 27 and 125 C. Three attempts, at typical
unless noted (the ff and ss lines ran at 1.2 V, see Benches at the corner's
supply):

=============================================  ====================  =========  =========
Sizes                                          Threshold (mV),       Worst      Change
                                               -40 / 27 / 125 C      (mV)       (mV)
=============================================  ====================  =========  =========
XCAZ 0.2 pF, XCC 0.1 pF, XMS2 1u/0.5u          -0.32 / -0.59 / -0.58 0.59       0.27
same, without the dummy on GN                  -1.78 / -1.98 / -1.88 1.98       0.19
XCAZ 0.5 pF, XCC 0.2 pF, XMS2 2u/2u (built)    -0.11 / -0.29 / -0.20 0.29       0.17
built, ff, 1.2 V                               -0.52 / -0.63 / -0.56 0.63       0.11
built, ss, 1.2 V                               +0.33 / +0.16 / +0.65 0.65       0.50
built, with a third stage matched to XMS2      +1.37 / +1.19 / +1.17 1.37       0.21
=============================================  ====================  =========  =========

The single changes gave -0.05 / -0.33 / -0.36 mV (XCAZ 0.5 pF alone), -0.26 /
-0.48 / -0.39 mV (XMS2 2u/2u alone) and -0.33 / -0.63 / -0.64 mV (XSG at
0.15u). The threshold after zeroing is therefore held to 0.3 to 0.65 mV and
its change over temperature to 0.11 to 0.5 mV, against the 0.1 mV and
0.05 mV that the plan aims at. These are the three recorded attempts on the
rows ``zeroed_threshold`` and ``zeroed_threshold_drift``, which stay in
``signoff/pending``. The first stage's gain at its trip point (DC sweep of
the compare phase with GN and G2 held at their zeroing levels, typical,
code 46) is 21.9 at -40 C, 18.9 at 27 C and only 7.1 at 125 C, so what is left
at the second stage, divided by that gain, is the likely remainder; a
cascoded first stage is the next step. The error is common to both
comparators, so the trim takes its 27 C part, and 0.5 mV of change is about
0.1 to 0.2% of frequency.

Ladder legs at four times the area
----------------------------------

Every Vref and charge leg unit is now 4u/8u, four times the area of the
2u/4u unit at the same gm/ID, which halves the legs' current mismatch. Their
gates hold about 4 pF on VBPL, and with the old two-unit sink the first whole
circuit run at typical, code 46 (schematic) still had Vref at 83 mV 300 ns after
EN, rising to 169 mV at 690 ns, so the frequency read 6.9 MHz. The sink is
now eight bias units, and the local diode two 4u/2u devices at a higher
current density; only the legs' ratio to each other enters the half-period. A
transient of the bias and ladder at code 64 then has Vref within 0.67% of its
final value 400 ns after EN and within 0.1% at 500 ns, against 0.55% and
0.09% with the old legs (schematic, typical). The legs are one schematic
device per unit, so the drawn ladder can place them common-centroid.

Power-down after zeroing
------------------------

The first zeroed core drew 3.95 uA in power-down at fast, 125 C, 1.32 V
(``pd`` deck copy, schematic), because each window's DW node floated at
about 0.2 V and its reading inverter conducted. The windows now run on the
other phase's enable, which is low while HOLD is high, so DW stays
precharged: 576 nA. The ladder's larger sink cascode (8u/2u) leaked through
its L = 2u body, as the bias's does, so a short switch on EN now cuts it from
VBPL: 469 nA. OUTB is clamped to VSS rather than VDD in power-down, which puts
XMS2's gate at VSS through XSG and leaves XMS2 and XMS2E both off: 454 nA, at
the limit's 500 nA. The previous circuits gave 343 nA on the same deck.

Temperature balance after zeroing
---------------------------------

The zeroed comparator is faster than the old one: at typical, code 46, the
sense node had passed Vref by 5.4 mV when SET rose, against 12.8 mV before
(whole circuit, schematic), so less of the delay falls when hot and the
contact balance of R_x over-compensated. Whole-circuit runs at typical, code
46, 1.2 V (schematic), frequency change from 27 C:

=============================  ========  ========
R_x segments                   -40 C     125 C
=============================  ========  ========
52 of 0.97 um (before)         +1.16%    -4.48%
16 of 3.755 um (built)         -0.31%    -2.48%
8 of 7.77 um                   -0.56%    -1.98%
previous comparator, 52        +0.25%    -2.59%
=============================  ========  ========

On the extracted core the delays are longer and fall more when hot, so the
balance moved back. The trim bench at the three corners with the window on
50 fF gave, as change from 27 C at 1.2 V at typical:

=============================  ========  ========  ====================
R_x segments                   -40 C     125 C     Trimmed error
=============================  ========  ========  ====================
16 of 3.755 um                 -2.73%    +0.34%    2.50, 3.48, 1.30%
36 of 1.52 um (built)          -2.03%    -0.77%    2.00, 2.91, 1.12%
=============================  ========  ========  ====================

(trimmed error at typical, slow and fast, and slow includes its 1.08 V point
at -40 C). From these two runs a balance near 50 segments would centre the two
ends at about -1.5%; it was not tried, because the worst points are set by the
supply term at 1.08 V as much as by temperature. R_x is 36 segments. These
seven records on ``trim_temperature`` since the first build leave it listed in
``signoff/pending``.

Benches at the corner's supply
------------------------------

Every deck bench defined ``.param vdd=1.2`` (most of them through
``benches/drivers.inc``), after the line with which signoff sets the corner's
supply. ngspice takes the last definition of a parameter, so the deck benches
ran at 1.2 V at the slow and fast corners too, and the crossings at 1.2 V at
each of their supplies: the 1.08 V and 1.32 V of those runs were only the
measurement scripts' thresholds. A debug copy of the wake deck at slow showed
EN and the supply at 1.20 V. The trim, model and drift benches write their own
decks with each point's supply and were not affected. No deck defines vdd now,
so the corner's supply rules, and the figures of the deck benches at slow and
fast before this change, including those of the crossings table above, are
figures at 1.2 V.

Input range hot at 1.08 V
-------------------------

Each comparator's input pair now sits in an n-well of its own, tied to its
tail, so the pair has no body effect and its tail keeps its headroom up to a
higher Vref. With zeroing, the range is the common-mode span over which the
zeroed first stage balances within 20 mV of the common mode (its pair and load
still have gain) with the tail current within 5% of its value at the middle of
the Vref span. The ladder bench now steps every code in one transient (200 ns
a code after 1 us at code 0), because an operating point per code can settle
in a false state, and prints the margin over every code and over the codes up
to eight above the highest code that a corner trims to. The project row
``vref_in_range_hot`` holds the latter at fast and 1.08 V.

``signoff sim crossings/pocket_tick.toml ladder`` at the nine crossings, at
their own supplies (margins in mV):

=============  ===========  ============  =============  =============
Crossing       Vref (mV)    Range (mV)    Every code     Codes to 88
=============  ===========  ============  =============  =============
ss_cold_low    99 to 166    45 to 395     54.4           54.4
ss_cold_high   101 to 168   45 to 540     55.5           55.5
ss_hot_low     254 to 424   135 to 425    0.9            53.2
ss_hot_high    258 to 430   135 to 630    122.5          122.5
ff_hot_low     295 to 492   145 to 480    -12.1          48.9
ss_bcs_cold    107 to 179   55 to 385     51.9           51.9
ss_bcs_hot     270 to 451   200 to 405    -45.6          10.0
ff_wcs_cold    116 to 193   40 to 615     75.6           75.6
ff_wcs_hot     278 to 465   125 to 720    153.4          153.4
=============  ===========  ============  =============  =============

No margin is negative up to code 88, the codes that the bench took when the
highest trimmed code was 80. Hot at 1.08 V the range covers Vref up to about
code 95 with ss MOS and bcs passives and up to about code 119 at ff (from the
same runs' Vref steps), so codes above those are not usable there. After the
zeroing window was shortened the corners trim to 57, 34 and 87, and the bench
now takes codes up to 95; the crossings were not run again for it, and the
ss MOS, bcs passives, hot case has about 0 mV left at code 95 by that
estimate.

Drift over mismatch
-------------------

A part is trimmed once at 27 C and 1.2 V, so the drift from that frequency is
what each part must hold, and mismatch moves it from part to part. The
``drift`` bench (``scripts/drift.py``) runs every mismatch sample at its
corner's trimmed code at 27 C and 1.2 V, at -40 C and 1.08 V, and at 125 C
and 1.08 V, with the same sample header for all three points, so they share
one draw. Each frequency is the mean of periods 4 and 5 after EN, and
``drift_pct`` is the signed change at whichever end moved more. The row
``drift_sigma`` holds its standard deviation over 10 samples at slow to 0.3%.
The codes are typed in on the bench's command line (typical 45, slow 23,
fast 73, the trim bench's codes with the R C zeroing windows) and must follow
the trim bench after a circuit change. With those windows the 10 samples at
slow give a sigma of 0.377%, each sample's larger change at -40 C and 1.08 V
and between -3.50 and -4.94% (``signoff sim signoff/pocket_tick.toml drift
--corner slow``, core extracted), so the row is still missed.

Four samples at slow, code 28 (its trimmed code then), on the zeroed
comparators with a window of one unit on 50 fF (``signoff sim signoff/pocket_tick.toml drift --corner slow --samples 4``,
core extracted) gave:

======  ===========  =============  =============  =========
Sample  27 C, 1.2 V  -40 C, 1.08 V  125 C, 1.08 V  drift_pct
======  ===========  =============  =============  =========
1       4.0950       -3.962%        -1.874%        -3.962
2       4.1181       -3.539%        -2.002%        -3.539
3       4.1001       -3.823%        -2.074%        -3.823
4       4.1032       -3.998%        -1.435%        -3.998
======  ===========  =============  =============  =========

Their sigma is 0.21%. The earlier estimate for the unzeroed design was 0.8%
cold and 0.67% hot at typical. The cold end moves most at slow, because the
supply term there is largest (the trim bench's slow run: -1.6% from 1.2 to
1.08 V at -40 C).

The duty bench now stops at 1.8 us instead of 2.0 us. At slow and code 23 the
sixth rising edge came at about 1.65 us, and the duty needs two periods from
the fourth; on two samples at each of slow and typical every figure agreed
with the 2.0 us run to 0.001 points or better.

Drawn core with zeroed comparators
----------------------------------

Each comparator's input pair sits in an n-well of its own, tied to its tail by
an ntap at each end, 2 um from the VDD well, with its dummies shorted to the
tail so that LVS drops them. Each pair (dummy, A, B, B, A, dummy) is placed as
one group at a pitch of 2.78 um, and each mirror load likewise at 3.78 um,
with the switching spines kept out of both groups. Comparator B's pair first
sat at steps of 6, 6, 6, 2.78 and 2.78 um, with its centroids 1.61 um apart;
``tests/test_layout_pairs.py`` finds each pair and load from the drawn
connectivity and checks that their centroids coincide within 0.01 um and that
they sit at one pitch.

The input switch XSP and the zeroing switches sit beside the steering switch,
so each sense node reaches only R_x's top, the steering switch and XSP. The
feedback switch and its half-size dummy are one tile with a single GN stub
between the AZ and AZB gate lines, so that GN's couplings to the two lines
(0.41 and 0.37 fF) nearly cancel. Each 0.5 pF store sits over its input pair,
whose grounded Metal5 plate screens the pair, and the coupling capacitor
beside it. The slow delay chain and the switch-sequence gates form a small
block below each comparator, and each zeroing-window capacitor sits beside the
ready capacitor.

The timing capacitors are AABB over BBAA, so that a left-right mirror swaps
C_A and C_B and each capacitor's TopMetal2 lanes and risers are the mirror
image of the other's, and the reset switches are a mirrored pair at the ends
of the latch row. When the latch row grew with the enable latch, the reset
switches moved out over the port spines, and TOP_A picked up 13.8 fF from the
EN spine against 2.8 fF from ENI on TOP_B (89.4 against 77.4 fF); the TOP
spines are now kept outside every port spine. Extracted wiring capacitance
(``signoff extract``, core as drawn now, 203.2 x 340.5 um):

==========  ====================  ==================================
Net         Before the zeroing    As drawn now
==========  ====================  ==================================
SENSE_A/B   13.4 and 13.6 fF      4.2 and 4.15 fF
TOP_A/B     81.0 and 96.6 fF      77.8 and 77.3 fF (10.1 fF between)
VREF        23.6 fF               12.7 fF
GN, A/B     none                  10.75 and 10.78 fF
GP, A/B     none                  10.26 fF each
D2, A/B     about 10 fF           24.1 fF each
G2, A/B     none                  15.35 fF each
==========  ====================  ==================================

The core is 11 um wider and 10 um taller than before. R_x is 36 segments of
1.52 um per side, and its column is about 26 um taller than at 16 segments.

Internal enable
---------------

ENI was EN or Q through a minimum inverter, so EN falling 2 ns before SET let
ENI fall and rise again within a few ns, which clamped VBN and opened the
string for that time. EN is now taken into a set-reset latch: EN high sets it
at once, and EN low resets it only while Q is high, so ENI, the latch's output
or Q through a driver, falls with Q at the end of a high phase and cannot
glitch when EN falls in a low phase. A 2u/2u PMOS from the latch's other node to
VDD pulls that node up with the supply, so the latch powers up reset with EN
low. The wake bench at slow now drops EN from 3 ns before the fifth SET to
1 ns after it; every run keeps the last high pulse whole, 1.073 of the
settled high time at worst (``wake@slow``, core extracted, at 1.08 V). The last
high pulse after EN falls is 7 to 9% longer than a settled one at slow, and a
debug copy of the wake deck showed Vref sagging by about 6% in that phase; its
cause was not found.

Stalled at an enabled operating point
-------------------------------------

In the whole signoff run at commit 628bfb8 the trim and model benches at slow
and one duty sample at fast gave no edge at all. A debug copy of the model
bench's check at slow, 125 C, 1.08 V, code 28 (core extracted) showed why: the
first operating point had put the enable latch set with EN low (ENL high, so
ENI high), with SENSE_A far above Vref and comparator A's coupling capacitor
holding G2 at 0.11 V, below its trip point, so that SET never rose, no phase
ended, and no comparator was zeroed again. With EN low that state was stable,
because the latch takes EN low only while Q is high; a real part that stalled
in either phase could not be stopped by EN either.

A stop timer now clears it. While EN is low and the bias runs, a 0.3u/8u unit
on VBN discharges a 0.2 pF capacitor; after about 1.5 us at ss, 125 C (three
periods at code 127) its inverter clears the enable latch through a third NOR
input and raises HOLD through the ready node, which clears Q. Both are
latches, so a stop once begun runs to its end. With EN low, ENI high is now no
operating point, so every bench starts from power-down; the same debug run
oscillates from its first period (a working tree before the timer's final
sizes, core extracted). A latch-only deck at ss, 125 C, 1.08 V, with
VBN from an ideal source at 0.29 V while ENI is high and SET and RST held (a
stall in the low and in the high phase), stops 1.4 and 1.6 us after EN falls. A first cut
precharged the capacitor from ENI in power-down; in a stall in the low phase
ENI's first dip recharged it and the stop undid itself, so the capacitor is
held at VSS in power-down instead. Its two inverters sit with their NMOS off
in power-down. With single devices and a 2 um precharge switch the extracted
power-down current at ff, 125 C, 1.32 V rose from 470 to 508 nA (``pd@fast``
on working trees before commit 5632793); it is 473.5 nA in the clean-clone run
at commit d283e12. Operating
points of the schematic at that corner (EN low) split the rise: the timer took
5 nA and the window filters' long NMOS, gate at VDD, 28 nA through its gate.
Lengthening the inverters' NMOS to 0.5 um raised the current (509 to 544 nA),
because the longer device lacks the short channel's higher threshold. The
timer's off devices are now stacks of two, and the filters' NMOS took its gate
from ENI, so it was off in power-down: 480 nA against 476 nA before the timer
(schematic operating points). The filters went with the bias-timed windows
(Window against the half-period).

Bias current at the core's edges
--------------------------------

bias_startup failed at typical in that run (1490 ns, the whole window): the
probe current jumped by +20% at every CLK edge. In the extracted core VBN's
track in the latch block lay beside the zeroing windows' DW track (5.5 and
6.7 fF), and each DW swings 1.2 V at every edge. Debug runs of the bias bench
at typical (core extracted each time):

============================================================  ==================
Change                                                        Probe current after 500 ns
============================================================  ==================
as at 628bfb8                                                 3.58 to 4.54 uA
VBN's track moved beside VSS (0.4 to 0.5 fF to DW now)        3.57 to 3.96 uA
the window sinks' gates on an ideal source (diagnosis only)   3.75 to 3.84 uA
window sinks cascoded from VBC, enable at the top             3.73 to 4.04 uA
the cascodes' gate filtered from VBC (0.4 MOhm, 0.1 pF)       3.73 to 3.90 uA
1 pF on VBN in the bias block                                 within 2 %
============================================================  ==================

The settled current is 3.79 uA. The window sink's own drain and source edges
were the second cause, and the cascode moved the kick to VBC (35 mV), which
reaches VBN through 25 fF of wiring, so the cascode's gate then took VBC
through a long NMOS onto a MOS capacitor. The windows now run down an rppd
string and draw nothing from VBN or VBC, so their sinks, cascodes and filters
are gone (Window against the half-period). The last step of a few ns remained,
about 3%, and a 1 pF MIM on VBN brings bias_startup to 374 ns at typical,
464 ns at slow and 306 ns at fast in the clean-clone ``.ci/run`` at commit
d283e12 (bias and ladder as schematics, core extracted); the debug runs in the
table were made on working trees between commits 628bfb8 and 5632793. The capacitor belongs to the bias block, which
is not drawn yet. The latch row steps over the port spines where it reaches
them.

Run lengths at slow
-------------------

range_high and range_low gave no figure at slow in that run: at code 127 the
core runs at about 2 MHz at slow, 1.08 V, and its first edge comes at 640 ns,
so the 2.6 us run held four rising edges where the measure from the fourth
period needs five. The run was lengthened to 3.2 us. No oscillator stopped. With
1 pF on VBN the first edge at slow comes later (648 ns at code 64 in
``wake@slow``, core extracted, in the clean-clone run at commit d283e12), so the wake bench's second run, which stopped at a fixed
3.2 us, ended before EN fell (a negative last pulse, -1.02); it now runs 1 us
beyond EN's fall. The duty run is 2.2 us long instead of 1.8 us, as its sixth
rising edge at slow, code 28, came at about 1.9 us. With the R C zeroing
windows code 127 at the ss_hot_low crossing (125 C, 1.08 V) held only four
rising edges in 3.2 us (``make crossings``, core extracted), so the range run
is 3.8 us long.

Supply dip at slow
------------------

supply_dip_pulse is missed at slow: after the 0.25 V dip the first CLK pulses
are 20 and 23 ns (ratio 0.11; ``signoff sim ... dip --corner slow`` on a
working tree before commit 5632793, core extracted; 0.106 in the clean-clone
run at commit d283e12). A debug copy of the dip deck shows the cause: the dip re-arms the
ready delay only partly, because DRDY, pushed below VSS as VDD falls, is
clamped by its junctions, so it comes back at 0.56 V instead of VDD, and HOLD
ends about 40 ns after the supply returns. Vref is then still at 0.15 to
0.18 V, its ladder's 4 pF of leg gates not yet settled, so both comparators,
zeroed on that low Vref, trip within 20 ns. The deck benches ran at 1.2 V at
slow until the bench fix above, and the ladder's legs grew to four times their
area in this design, so the miss is new. Not fixed; the next step is a hold
that waits for the ladder itself, such as a leg replica against a bias unit.

Whole run after the stop timer
------------------------------

The clean-clone ``.ci/run`` at commit d283e12 (97 minutes, 88 of them in
``signoff run signoff/pocket_tick.toml``) reached every row: the trim, model
and duty benches oscillated at every corner and sample, bias_startup and
power-down met at every corner, and the planted clamp fault was caught. Its
trimmed errors are 2.54, 3.87 and 1.75 % at typical, slow and fast (codes 48,
25 and 78), and 3.54 % at the ss-MOS, bcs-passives crossing. Three rows missed
that had not missed before, and none was analysed in the time left:
ramp_start_a and ramp_start_b at fast (-1.08 mV against 1 mV, -0.85 mV in the
run at af2f9c8), the zeroed threshold (3.42 mV at typical, 5.48 mV at slow,
against 0.29 mV at typical before), and drift_sigma (0.44 % at slow over 10
samples, at the typed-in code 28 while the search now lands on 25). The first
edge at slow moved from about 540 to 648 ns with 1 pF on VBN. One debug run
of the threshold bench at typical (schematic bias, ladder and comparators)
moved both zeroing windows 500 ns later: the first ramp's error fell from
+1.36 to +1.93 mV to -0.07 to -0.12 mV over the three temperatures, while the
second's stayed at +0.47 to +0.75 mV, and the extrapolated threshold became
-0.67 to -0.89 mV (3.42 mV in the committed bench). So the bench's first
window, which closes at 500 ns, now ends before the bias has settled with
1 pF on VBN, and the bench needs a later window; the rest of the rise over
the 0.29 mV before was not analysed.

Window against the half-period
------------------------------

The bias-timed zeroing window (one unit on 50 fF) grew where the unit current
is small and the supply high, and cold at 1.32 V it outlasted the half-period.
The rows ``range_high_duty_cold`` and ``range_high_cold`` (code 0 at -40 C and
1.32 V at every corner) and the trim search at the ff-MOS, wcs-passives
crossing (``make crossings``) found it on the circuit of commit 80a3b7c, core
extracted:

=================================  =========  ======================================
Case at -40 C, 1.32 V              CLK        Note
=================================  =========  ======================================
typical, code 0                    14.28 MHz  19.1% duty
fast, code 0                       38.97 MHz  48.0% duty, both comparators trip early
slow, code 0                       5.639 MHz  49.4% duty, normal
ff MOS, wcs passives, code 29      8.258 MHz  10.2% duty; the search's code
=================================  =========  ======================================

Debug copies of the whole-circuit deck with the comparators' nodes saved
(the sign-off extraction of the core, bias and ladder schematics) show the
cause. At ff MOS with wcs passives, code 29, comparator B's window (RST_B
rising to AZ_B falling) lasted 117 ns of a 106 ns phase, and at typical,
code 48, 1.32 V, -40 C already 126 ns of 124 ns. AZ then falls only as the ramp
begins. The comparator's input returns to the sense node two slow inverters
later and its output is released two more later, and at 1.32 V the output
NOR's threshold lies above OUTB's zeroing level, so OUT rises and ends the
phase early (comparator A's reset phase, B's ramp, lasted 12.1 ns there). A window that ends earlier returns the input while the
sense node still sits at VSS, a whole Vref of overdrive, and OUTB is high
long before the release.

The window is now an R C interval. A 0.5 pF MIM capacitor, precharged to VDD
while the other phase runs, runs down through ten 15.7 um rppd segments
(81 kOhm) and a switch under them, a stack of two, and an inverter ends the
window at its threshold. The half-period is R C, and Vref settles with R_s
and its own 0.5 pF filter, so the window keeps its share of both over the
passives corners and temperature, and only the inverter's threshold moves it
with the MOS corner and the supply. The windows draw nothing from VBN or VBC,
so the bias-timed windows' sinks, cascodes and filters are gone. Windows of
the built circuit (debug copies as above, comparator A and B):

=====================================  ======  ============  ============  ==========
Case                                   Code    Window (ns)   Phase (ns)    Spare (ns)
=====================================  ======  ============  ============  ==========
typical, 27 C, 1.2 V                   45      48.0, 49.1    122.7         73.2
ff MOS, wcs passives, -40 C, 1.32 V    26      55.1, 56.1    121.5         64.8
typical, -40 C, 1.32 V                 0       45.3, 46.3    75.5          28.6
ff MOS, bcs passives, -40 C, 1.32 V    0       38.6, 39.5    60.6          20.7
ss MOS, bcs passives, 125 C, 1.08 V    0       43.2, 44.7    66.3          21.5
fs MOS, bcs passives, 125 C, 1.08 V    0       46.3, 47.7    63.9          16.3
=====================================  ======  ============  ============  ==========

The fs line is a skew outside the corners, run once as a check; the window
there is longest against the phase, and the clock is still normal (7.58 MHz,
48.6% duty).

The debug copies in the rest of this section are the same sign-off
extraction with the window's devices edited in the netlist, before the
layout was redrawn.

Vref dipped at every phase edge, which the first R C windows showed. The
window started from RST_A, and the input switch opened only after the
steering and the reset had pulled the sense node down by 140 mV or more. The
pair's gate followed it, and, joined to Vref, dipped Vref by 8% (207 to
190 mV at typical, code 48), which then recovered over about 30 ns through
R_s and the Vref filter. The window's end sampled that recovery, so the
frequency followed the window's length (debug copies at typical, code 48,
125 C, 1.08 V, with the window's resistor as one device, and with the switch
above it in the lines from RST_A):

=======================================  ==========  =========
Window                                   Length      CLK
=======================================  ==========  =========
one bias unit on 50 fF (as it was)       37 ns       4.048 MHz
R C, from RST_A                          42 ns       4.019 MHz
R C, from RST_A                          54 ns       3.962 MHz
R C, from RST_A                          69 ns       3.909 MHz
R C, from RST_A                          87 ns       3.871 MHz
R C, from Q                              40 ns       3.812 MHz
R C, from Q                              46 ns       3.821 MHz
R C, from Q                              52 ns       3.824 MHz
=======================================  ==========  =========

The window now starts on Q, two gates ahead of RST_A, so that the input
switch opens before the sense node moves, and Vref only takes a kick of
about +1 mV from the ramp's overshoot at the trip. The bias-timed window's
length moved with temperature and supply, and through this dip it had been
part of the trimmed frequency's temperature and supply curves.

Three attempts led to the built window, each in debug copies at typical,
code 48, over the nine trim points:

1. R C from RST_A, with the switch above the resistor, where it ran as a
   source follower and stretched the window to about 1.6 R C: 3.962 to
   4.269 MHz, -4.6 to +2.7% around 27 C, 1.2 V, and a supply term of 3.6% at
   27 C, because the window shortens with the supply (55, 50 and 47 ns at
   1.08, 1.2 and 1.32 V) and so samples the dip earlier.
2. The same from Q: 3.825 to 3.958 MHz, -2.6 to +0.8%, supply term 1.9%.
3. The switch moved under the resistor, which is then fully on, and the
   string lengthened to keep the window. This is built.

The length is set between two bounds. The zeroing settles with a time
constant of about 12 ns at typical: at 27 C, 1.2 V, code 48 windows of 37,
43, 48 and 60 ns gave 3.908, 3.921, 3.927 and 3.930 MHz. At ss MOS with bcs
passives, 125 C, 1.08 V, the comparator's own switch sequence takes about
17 ns to return its input to the sense node and 25 ns to release its output,
and code 0's phase is only 66 ns there: windows of 29, 34, 39, 44 and 53 ns
gave 7.020, 7.123, 7.185, 7.240 and 7.443 MHz, the last with 10 ns to spare,
where the comparator's output was released while its ramp was already
running. The built window, 48 ns at typical, leaves the typical frequency
within 0.1% of a settled one and 21 ns of that phase spare. At code 0 at ss
hot the zeroing itself is still settling (GN 9.3 mV above Vref at 29 ns and
6.4 mV at 43 ns), so the frequency there follows the window by about 1% for
every 5 ns; no row judges that code's frequency closer than range_high.

The trim bench at the three corners (``signoff sim signoff/pocket_tick.toml
trim --corner slow,typical,fast``, core extracted, on the built circuit but
with a single window switch, which the stack replaced afterwards to cut the
power-down current from 481.8 to 470.7 nA at fast) lands on codes 45, 23 and
73, and on 69 at ss MOS with bcs passives:

====================  ==============  ==============  ==============  ================
Figure                typical         slow            fast            slow, bcs
====================  ==============  ==============  ==============  ================
trimmed error         1.83%           3.03%           2.07%           2.77%
supply term, 27 C     2.03%           3.18%           1.35%
temperature, 1.2 V    1.61%
duty, worst point     49.41%          49.23%          49.56%
====================  ==============  ==============  ==============  ================

The whole run of the clean-clone ``.ci/run`` at commit 0fe3ca8, with the
stacked switch, gives 1.90, 3.07 and 2.02%, and 2.83% at ss-bcs, on the same
codes. Against the whole run at commit d283e12 (2.54, 3.87 and 1.75%, and
3.54% at ss-bcs) the trimmed error is lower at typical and slow and higher at
fast. The
temperature term fell from 2.29%, and the supply term rose from 0.44, 1.71
and 0.27%: the bias-timed window lengthened with the supply and so sampled
Vref later, which offset most of the comparator's and the latch's faster
logic at high supply. Both terms stay on the pending list. Code 0 now runs at
6.42, 4.97 and 7.84 MHz at the three corners (6.78, 5.27 and 8.36 MHz
before), so range_high at slow keeps 3.5% instead of 9.7%.
