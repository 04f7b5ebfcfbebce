Design review
=============

The plan was reviewed before design work started, and a second review of the
plan added three cases (S1 to S3). Each finding below names the run or test that
closes it. Runs are named as ``bench@corner`` of ``signoff/pocket_tick.toml`` and
were simulated on the schematic, because the core is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Closed by
   * - R1
     - A charge leg left open during reset rises to VDD and dumps a pedestal of up to 10 mV on C_t.
     - high
     - Each leg is steered between its sense node and VSS, make-before-break (``DMP_x = Q or Q_delayed``, ``CHG_x = not (Q and Q_delayed)``).
     - ``run`` prints the ramp start on C_A and C_B; project rows ``ramp_start_a`` and ``ramp_start_b`` hold it within 1 mV at every corner. Closed.
   * - R2
     - One shorting switch per segment makes the carry steps Ru + (j - 1) R_on and breaks the 0.6% step.
     - high
     - Each segment has a shorting switch and an always-on copy in series (32u/0.13u each).
     - ``ladder`` at every corner prints the largest step and the steps 7-8, 15-16, 31-32 and 63-64. Closed.
   * - R3
     - An ungated start-up leg conducts through the power-down clamps.
     - high
     - The kick path has a series switch on EN, and the kick node is precharged only while EN is low.
     - ``pd@fast`` and ``bias`` at every corner. Closed.
   * - R4
     - K = 2 gives a loop gain near 0.8, and a large mirror on the loop's node slows start-up.
     - high
     - K = 4, and the ladder's own PMOS diode is fed by a small sink outside the loop.
     - ``bias`` at every corner (loop gain by current injection, start-up from EN and from a supply ramp). Closed.
   * - R5
     - A model built from netlist values misses the ramp node's parasitics.
     - medium
     - The model is to fit t_half = a R_s + b from core runs.
     - Open: the model is not built yet (``signoff/pending``).
   * - R6
     - Trim logic edge cases (2^12 count, code 127, stopped oscillator, reset, start while busy).
     - medium
     - As planned for the logic.
     - Open: the trim logic is not built yet (``signoff/pending``).
   * - R7
     - Vref noise alone takes the jitter budget.
     - low
     - 0.5 pF cap_cmim on VREF.
     - ``jitter`` at 125 C prints each source's share. The stretch row is not met (see the README).
   * - R8
     - Too few edges in a 2 us run at slow.
     - low
     - Run benches simulate 3 us, wake benches 4.5 us.
     - ``run@slow`` counts its edges. Closed.
   * - R9
     - EN falling in a CLK high phase truncates the pulse.
     - low
     - The latch's internal enable is ``EN or Q``, so the bias, ladder and comparators stay on until the high phase ends.
     - ``wake`` drops EN in the middle of the eighth high phase; project row ``power_down_entry``. Closed.
   * - S1
     - The range conflict is not real: an rppd R_x under each sense node makes t_half = (R_s - R_x) C_t, and the frequency span can exceed the Vref span.
     - high
     - R_x = 33.4 kOhm in each charge path, R_s from 48.4 to 78.6 kOhm in 0.5% steps, C_t = 4 pF.
     - ``range`` at every corner. See the README for the figures.
   * - S2
     - The latch is released at EN rising, before Vref and the comparators are valid, so false CLK edges can pass the wake rows.
     - high
     - The latch and both capacitors are held until a ready delay, a bias unit discharging 0.5 pF, has run out, so release waits for the bias current.
     - Project rows ``wake_no_runt`` and ``wake_first_edge_mismatch`` over the 30 mismatch samples of the duty bench at typical. Closed.
   * - S3
     - The model's temperature and supply terms have no data behind them and are never compared with transistors.
     - medium
     - The model must take R_s(T) and b(T, VDD) from block runs at both temperature and supply ends, and its error figure must include the trim bench's nine points.
     - Open: the model is not built yet; the rule stands in its pending row.
