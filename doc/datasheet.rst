pocket-tick datasheet
=====================

pocket-tick is a 4.00 MHz RC relaxation oscillator for IHP SG13G2, delivered
as a hard macro with a 7-bit frequency trim. You trim it once in production at
27 C and 1.2 V with the trim logic that comes with it, store the code in your
chip's non-volatile memory, and load it at every power-up. It then holds its
frequency from -40 to 125 C and from 1.08 to 1.32 V, and it gives a clean clock
well within a microsecond of EN rising, so your chip can sleep between bursts.

A constant-gm beta multiplier makes one unit current. Mirrors of that current
set Vref across a trimmed rppd string and charge two 4 pF cap_cmim timing
capacitors in turn, each under an rppd resistor R_x. Because the same current
makes Vref and charges the capacitor, it cancels, and each half-period is

.. code-block:: text

   t_half = C_t (R_s(code) - R_x) + t_d

where t_d is the comparator, latch and switch delay. A NOR SR latch steers the
charge current and drives CLK, so the duty cycle is the ratio of the two
half-periods. A higher code lengthens the string and lowers the frequency. Each
comparator is auto-zeroed while its own capacitor is held in reset, so its
offset, which would otherwise come back as drift after trim, drops out of the
half-period.

The generated tables on this page (``doc/datasheet/``) and the three plots
were read from the CI run at commit c9aab4f, which simulated the design before
its comparators were auto-zeroed. They have not been made again for the
present design, because no whole sign-off run of it had finished when this
page was written; ``make datasheet`` on a whole run remakes them, and the
design notes give the present design's own figures with their runs.

Every figure on this page comes from simulation in ngspice 45 with the kit's
models. The generated tables name the run that they were read from, and each
row says whether its figure comes from the model, the schematic or the drawn
core's extraction. The bias and the ladder are not drawn yet, so the figures
labelled "core extracted" combine the extracted core with the bias and ladder
schematics and their estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Pin
     - Direction
     - Level
     - Load or drive
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - running current in the table below
   * - VSS
     - ground
     - 0 V
     -  
   * - EN
     - input
     - CMOS, 0 V or VDD
     - gate load only; characterised from a 1 kOhm source with 200 ps edges
   * - TRIM[6:0]
     - input
     - CMOS, 0 V or VDD, binary code, TRIM[6] is the MSB
     - gate load only; hold it static while EN is high, and keep it driven in power-down
   * - CLK
     - output
     - CMOS, 0 V or VDD, low while EN is low
     - characterised into 100 fF

EN high runs the oscillator. The first CLK rising edge follows EN after the bias
has started and a ready delay has run out, and every period from the fourth on
is within 1% of the settled period. EN falling takes effect at the end of the
CLK high phase in progress, so CLK never gives a runt pulse on entry to power-down.
In power-down every bias line is clamped, both capacitors are shorted and CLK is
held low.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply VDD
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 125 C
   * - characterised corners
     - typical (tt, 1.2 V, 27 C), slow (ss, wcs rppd and cap_cmim, 1.08 V, -40 C), fast (ff, bcs rppd and cap_cmim, 1.32 V, 125 C)
   * - CLK load
     - 100 fF as characterised
   * - trim conditions
     - 27 C and 1.2 V

Production trim
---------------

The trim logic ``pocket_tick_trim`` (``logic/pocket_tick_trim.sv``) finds the
code with a successive-approximation search. It counts CLK edges in a window of
1024 cycles of a tester clock and compares the count with a target. With the
default 1.000 MHz tester clock the window is 1.024 ms, one count is 0.024% of
4.00 MHz, and the target is 4137 counts, which aims at 4.04 MHz. The aim sits
1% above 4.00 MHz because a trimmed part loses frequency at both temperature
ends and at low supply, so the offset centres the trimmed spread on 4.00 MHz.
Every trimmed error on this page is still taken against 4.00 MHz.

To trim a part:

1. Hold it at 27 C and 1.2 V, and apply the tester clock to ``clk_ref``.
2. Release ``rst_n`` and pulse ``start``. The logic raises ``busy`` and drives
   ``en_osc`` (to EN) and ``code`` (to TRIM).
3. The search sets the bits from the MSB down and keeps each one while the
   count exceeds the target. A final window tests the next code up and keeps
   the nearer of the two. About nine windows are counted, so a search takes
   about 10 ms.
4. When ``done`` rises, read ``code`` and ``error``. ``error`` means that CLK
   did not start, that no count came back (a stopped oscillator) or that the
   counter overflowed (above 8191 counts). Reject such a part. An oscillator
   that stops and starts again inside one window is not flagged; it gives a
   short count and a code that is too low.
5. Store ``code`` in the chip's non-volatile memory. At every power-up, present
   it on ``code_in`` and pulse ``load``.

The trim logic's pins:

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - clk_ref
     - input
     - tester clock, 1.000 MHz by default (parameter ``REF_KHZ``)
   * - rst_n
     - input
     - asynchronous reset, active low, released through a two-flop synchroniser in each clock domain
   * - start
     - input
     - a rising edge starts a search; ignored while ``busy``
   * - osc_clk
     - input
     - the oscillator's CLK
   * - load
     - input
     - takes ``code_in`` as the code while no search runs; a start wins in the same cycle
   * - code_in[6:0]
     - input
     - stored code for ``load``
   * - en_osc
     - output
     - to EN: high from start until the last count is taken
   * - code[6:0]
     - output
     - to TRIM: the trial code during a search and the result after it; 64 after reset and after a time-out
   * - busy
     - output
     - high during a search
   * - done
     - output
     - high from the end of a search to the next start or reset
   * - error
     - output
     - set with ``done`` when CLK gave no edges within 16 us of start, no count came back within 16 us of a window, or a count passed 8191

``en_osc`` falls with ``done``, so after the search your chip's own enable must
drive EN. The parameters ``REF_KHZ`` and ``AIM_KHZ`` (default 4040) set the
tester clock and the aim. ``REF_KHZ`` must lie between 20 and 10,000 (20 kHz
to 10 MHz), and any other value stops elaboration with an error. The window,
the target and the waits keep their length in time at another tester clock, so
one count stays 0.024% of the aim. Both 16 us waits last at least 4 clk_ref
cycles. The testbench runs the search at 20 kHz, 100 kHz, 250 kHz, 1 MHz and
10 MHz, and the flow times clk_ref at 10 MHz.
The logic is synthesisable and goes through the kit's stock OpenROAD flow with
both clocks timed (rows ``flow_violations``, ``flow_slack_slow`` and
``flow_slack_fast`` below).

Frequency
---------

Untrimmed spread
~~~~~~~~~~~~~~~~

The untrimmed frequency spreads with process, temperature and supply and
with mismatch. The table gives the frequency at codes 0, 64 and 127 at each
corner's own process, supply and temperature, and the spread of 30 fixed-seed
mismatch samples at the lowest code that a corner trims to (code 23, in the
run that the table was read from and now), where the duty rows are judged.

.. include:: datasheet/spread.rst

.. figure:: datasheet/frequency_code.png

   Frequency against code: the model's curve and the whole circuit with the
   core extracted at codes 0, 64 and 127 (the CI run at commit c9aab4f, the
   design before its comparators were zeroed).

The curves are the model's frequency at every code, with parameters fitted at
the same corner. The points are the whole circuit on
transistors with the core extracted in the same model bench run.

Trimmed error
~~~~~~~~~~~~~

Each corner is trimmed by the same search on transistors at 27 C and 1.2 V
(trim bench), and its frequency is then taken at the nine points of -40, 27 and
125 C and 1.08, 1.2 and 1.32 V. The table gives each point in MHz and the worst
error against 4.00 MHz. The specification asks for 4% (2% as a stretch).

.. include:: datasheet/trim.rst

The same search holds with the passives against the transistors. At ss MOS
with bcs rppd and cap_cmim it lands on code 69 with a worst error of 2.83%
(trim bench at slow in the clean-clone CI run at commit 0fe3ca8, core
extracted), and at ff MOS with wcs rppd and cap_cmim on code 26 with 2.16%
and a worst duty cycle of 49.55% (``make crossings``, crossing ff_wcs_cold,
core extracted; design notes, Crossings).

.. figure:: datasheet/trimmed_temperature.png

   Trimmed frequency against temperature at each corner, whole circuit with
   the core extracted (the CI run at commit c9aab4f, the design before its
   comparators were zeroed).

Mismatch moves each part's drift from its trimmed frequency. The drift bench
runs 10 fixed-seed mismatch samples at slow at its trimmed code and gives each
sample's frequency change from 27 C and 1.2 V to -40 C and 1.08 V and to 125 C
and 1.08 V. The sigma of the larger change is held to 0.3% (row
``drift_sigma``), so that a part several sigma out still keeps the nominal
error within 4%.

Four samples at slow, at its trimmed code 28 then, gave a largest change of
-3.54 to -4.00% (sigma 0.21%), each at -40 C and 1.08 V (drift bench while
designing, core extracted; design notes, Drift over mismatch).

The trim search itself on mismatch samples (``make mc-trim``, 16 samples at
typical and 8 at slow, about 7 hours of CPU) was not run for this design, so no
trimmed error over mismatch is given here. The 2% stretch target is missed at
slow, whose worst point is 1.08 V at the temperature ends.

Electrical characteristics
--------------------------

.. include:: datasheet/supply.rst

.. figure:: datasheet/wake.png

   CLK after EN rises at code 64, whole circuit with the core extracted (the
   CI run at commit c9aab4f, the design before its comparators were zeroed).

The duty cycle is judged over 30 fixed-seed mismatch samples at each corner
(rows ``duty``, ``duty_slow``, ``duty_fast`` and ``duty_sigma`` below).
EN may fall at any time: it is taken only during a CLK high phase, and the
oscillator stops at the end of that phase. The wake bench drops EN from 3 ns
before the comparator's decision to 1 ns after it at slow, and the last high
pulse stays whole (row ``power_down_entry_sweep``).

Jitter
~~~~~~

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the period jitter is an estimate. The jitter bench takes each
noise source from ``.noise`` at 125 C at the corner's process and supply, and
turns it into timing noise at the comparator's decision with the ramp slope,
the delay and the half-period measured in the same run. The table gives each
term and the total in percent of the period. The Vref, charge-leg and bias
terms share the bias current, whose noise cancels in part between Vref and the
charge current, so the bench combines them before it adds the rest in
quadrature, and the total is not the root sum of the squares in the table.
The offset store term is the noise that each zeroing window leaves on the
stored gate, the first stage's own noise in unity gain integrated over all
frequencies, plus the second stage's store divided by the first stage's gain.
Each half-period starts from a fresh sample.

.. include:: datasheet/jitter.rst

A second estimate came from a seeded transient-noise run at typical and 125 C
(``make jitter-check``, outside CI) on the design before its comparators were
zeroed. Random sources sized from the same ``.noise`` runs stood for the
comparators, R_x, Vref and the charge legs, and the RMS of 120 periods gave
0.098% (95% confidence 0.087 to 0.112%) against 0.126% from ``.noise`` for the
same corner then. That check was not run again for this design. The transient
leaves out the shared bias noise, kT/C and flicker noise, so design with the
``.noise`` figure, which is an estimate.

Every specification row
-----------------------

.. include:: datasheet/rows.rst

Rows that are missed and still open are listed, with their best figure and
reason, in ``signoff/pending``.

Model
-----

``model/pocket_tick_model.sv`` is a real-number SystemVerilog model of the
oscillator for your chip-level simulations. It has the pins ``en``,
``trim[6:0]`` and ``clk``, and it takes the supply and temperature as real
inputs ``vdd`` (V) and ``temp`` (C). Each half-period is a R_s(code, T) + b(T,
VDD), and the first CLK edge comes t_wake after ``en`` rises. Its parameters
for each corner are in ``model/params/``. The model bench (``make
model-check``) fits them at the same corner: R_s from a transient of the ladder
that steps through every code at three temperatures, and a, b and the
first-edge delay from whole-circuit transients at two codes, with the core
extracted, at 27 C and 1.2 V and at both temperature and supply ends. It then
compares the model with the whole circuit on transistors at 34 points: codes 0,
64 and 127, the nine trim points, and every 16th code with the trimmed code's
neighbours at -40 and 125 C.

.. include:: datasheet/model.rst

Layout
------

.. figure:: core_layout.png
   :alt: drawn core

   The drawn core, 248.0 x 346.5 um, as ``make layout`` draws it with
   ``layout/core.py`` at commit 0af5213 (the layout itself, not a simulation).

The core (the two comparators, the latch and its drivers, the steering and
reset switches, the R_x pair and the timing capacitors) is drawn from the kit's
PCells and passes LVS and the kit's DRC rule deck; the density rules, which
apply to a whole chip, and the antenna rules are not run on it. Its size is in
the table of electrical characteristics. The bias and the ladder are not drawn yet.
