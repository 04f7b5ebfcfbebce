Design review
=============

The plan was reviewed before design work started, and a second review of the
plan added three cases (S1 to S3). The first build was then reviewed twice (D1
to D8, E1 to E6), and the plan for the next work once more (G1 to G5). The
built design with its drawn core, model, trim logic and datasheet was reviewed
with short runs of its own (H1 to H12), and the plan for the zeroed
comparators, the second range and the drawn macro once more (P1 to P5). The
whole signoff run of the zeroed design (commit 628bfb8) found three more (C1 to
C3), and runs at -40 C and 1.32 V one more (C4). Each
finding below names the run or test that closes it. Runs are named as
``bench@corner`` of ``signoff/pocket_tick.toml``. R1 to S3 were simulated on the
schematic. From D1 on, every run of ``signoff/pocket_tick.toml`` simulates the
drawn core's extraction with the bias and ladder schematics, unless it says
schematic.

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
     - The model fits t_half = a R_s + b from whole-circuit runs at codes 16 and 110, driven by the real ladder currents with the core extracted, and R_s from the ladder as Vref / I_ref at every code.
     - ``model`` at every corner (``model_agreement``), with a = 4.25 pF at typical against the 4 pF drawn. Closed.
   * - R6
     - Trim logic edge cases (2^12 count, code 127, stopped oscillator, reset, start while busy).
     - medium
     - A 13-bit saturating counter with an overflow that sets ``error``, no final window above 127, a time-out of 16 us (16 clk_ref cycles at 1 MHz, at least 4) with ``done`` and ``error``, a search that ends with ``error`` when the oscillator never starts, a start while busy ignored, and code 0 counted when every bit is dropped.
     - ``logic`` (``logic_bench``, ``logic_reset``): cases at the three corners' model parameters, an exact count of 4096, the oscillator held off, 9 MHz and every bit dropped; fault ``counter_wraps`` fails ``logic_bench``. Closed.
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
     - The model takes R_s(code, T) at -40, 27 and 125 C and a, b and its ready delay at 27 C and 1.2 V and at both temperature and supply ends, and its error figure includes the nine points of the trimmed code.
     - ``model`` at every corner: the worst point is 125 C and 1.08 V at each, a crossing that no fit point holds. Closed.
   * - D1
     - Trimmed error is mostly temperature, and it falls off hot (-1.89% at 125 C, typical).
     - high
     - R_x in 52 segments, whose contacts set the tc of R_s - R_x against the drawn comparator delay's drift; the search aims 1% above 4.00 MHz.
     - Project row ``trim_temperature`` (typical) and the nine trim points at every corner. Not met: the delay and rppd's tc2 bend the same way (``signoff/pending``, three attempts in the design notes).
   * - D2
     - The bias current follows the supply (19% from 1.08 to 1.32 V).
     - high
     - PMOS cascodes on M3 and M4 from VPC, L = 2 um NMOS cascodes, VBC from a 1/4 diode, the ladder's legs cascoded from VPCL.
     - ``bias`` prints ``bias_supply_pct`` at every corner; project row ``trim_supply``. The unit current now moves under 1%; the frequency's supply term is listed in ``signoff/pending`` where it exceeds 0.4%.
   * - D3
     - Quantisation takes up to 0.6% of the stretch budget.
     - medium
     - R0 shortened from 48.1 to 44.8 kOhm for range on the drawn core, which moves every corner's code up; the steps at the trimmed codes are 0.90% at slow, 0.82% at typical and 0.65% at fast.
     - ``trim`` prints ``step_pct`` at every corner. Open at typical against the G1 target of 0.75% (``signoff/pending``).
   * - D4
     - bias_startup passes a bias that never starts.
     - high
     - Start-up is timed against the settled current of an operating point at that corner, and any copy under 0.5 uA reads the whole window.
     - ``bias`` at every corner; the fault ``bias_clamp_held`` reads 1490 ns. Closed.
   * - D5
     - The loop-gain figure folds above one.
     - medium
     - The real part of the return ratio keeps its sign.
     - ``tests/test_bias_loop_gain.py`` runs the bench's own line on loops of gain 0.3 to 2.5. Closed.
   * - D6
     - The start-up fault says what it does not do.
     - medium
     - The fault is now a VBN clamp held on by VDD, which keeps the loop at 42 nA, and its description says so.
     - Fault ``bias_clamp_held`` fails ``bias_startup`` at every corner. Closed.
   * - D7
     - The jitter estimate's arithmetic.
     - medium
     - Each corner's period, ramp, decision time, slope, C_t and R_x are measured in the same deck at its trimmed code; a noiseless network adds Vref over two crossings half a period apart (a factor 2 at low frequency) and lets the bias noise shared by Vref and the charge legs cancel; the comparator's input noise passes a pole at its own decision time.
     - ``jitter`` prints each term at every corner; ``make jitter-check`` cross-checks typical at 125 C with seeded ``trrandom`` sources (0.098% against 0.126%). Closed; the stretch row itself stays unmet in ``signoff/pending``.
   * - D8
     - Tests and lists: worst-point pick in one order, crossings and kit-rule checks not listed.
     - low
     - Unequal errors in both orders in ``tests/test_trim_search.py``; ``make crossings``; ``rules/own_rules.py`` in ``make check``.
     - pytest and ``make rules`` in CI. The README now speaks to its reader and has ports tables, and the design notes name the run or one-off deck behind each figure. Closed.
   * - E1
     - Duty cycle is 0.2 points from its limit at slow, where nothing judges it (sigma 2.03 points).
     - high
     - Input pair 8u/1u and mirror load 4u/2u; duty is run at code 23, the lowest code a corner trims to.
     - Project rows ``duty_slow``, ``duty_fast`` and ``duty_sigma`` with 30 samples. Sigma under 1 point is listed in ``signoff/pending`` where it is not met.
   * - E2
     - A supply dip or slow ramp with EN high gives runt CLK pulses.
     - high
     - The ready capacitor hangs from VDD and its node is read at a low threshold, so a supply event re-arms the hold.
     - Project rows ``supply_dip_pulse`` (every corner) and ``supply_ramp_pulse`` (slow and fast).
   * - E3
     - The supply term is not in the bias core alone.
     - medium
     - As D2, plus a 4 x comparator output inverter and 3 x switch drivers for the long drawn lines.
     - Project row ``trim_supply`` at every corner.
   * - E4
     - The input-range figure passes a starved comparator.
     - medium
     - The range also needs the tail current within 5% of its value at the middle of the Vref span.
     - ``ladder@slow``: 5 to 355 mV against Vref 100 to 162 mV. Closed.
   * - E5
     - The budget leaves out R_x's gain.
     - medium
     - The plan's budget carries it.
     - Closed in the plan.
   * - E6
     - The ss-MOS, bcs-passives crossing is 0.1% inside the limit.
     - high
     - As D1 and D2; the headroom fix of the comparator tail at 125 C and 1.08 V.
     - Project row ``trimmed_error_bcs_passives``, run by ``trim@slow`` with the kit's bcs resistor and MIM sections.
   * - G1
     - A 0.7% step at every corner cannot coexist with the range rows.
     - high
     - Targets 0.95% at slow and 0.75% at typical and fast.
     - ``trim`` prints ``step_pct``.
   * - G2
     - Duty is judged at code 64, not at the code the part runs at.
     - high
     - The duty bench runs at code 23.
     - ``duty`` rows at three corners.
   * - G3
     - Sense-node capacitance counts 2.5 to 5.5 times.
     - medium-high
     - Each R_x top, steering switch and comparator input within about 15 um; TOP runs the long way.
     - Extraction table in the design notes (sense nodes 12.5 fF against the 15 fF estimate). Closed.
   * - G4
     - CI would pass 30 minutes.
     - high
     - Trim points in parallel, the ss/bcs crossing inside the slow trim run, duty samples of 2 us, the two configurations side by side.
     - ``make check`` took 1022 s in ``.ci/run`` on a clean clone, and 1381 s once the model, logic and flow benches were added (design notes, Simulation cost). Closed.
   * - G5
     - The model stops at once and the oscillator-domain reset is released asynchronously, while CLK can run for up to 240 ns after EN falls.
     - medium
     - The model lets EN falling take effect at the end of a high phase; the logic clears its oscillator-domain flops at once while rst_n or en_osc is low and releases them through two osc_clk flops; the SDC times recovery and removal.
     - ``tests/test_model_icarus.py`` (EN falling in a high and in a low phase); ``logic`` releases rst_n at several phases of a running clock (case ``reset_phases``); ``flow`` times both clocks at slow and fast. Closed.
   * - H1
     - Comparator offset and ladder leg mismatch come back as drift after trim: an error sigma of 0.6 to 0.8% at the temperature ends over mismatch samples, about 2.2 sigma to 4% at the ss-MOS, bcs-passives crossing.
     - high
     - Each comparator is zeroed while its capacitor is in reset: the first stage in unity gain onto a 0.5 pF store on its INN-side gate, and the second stage's trip point stored through a 0.2 pF coupling capacitor. The ladder's legs are four times the area (design notes, Offset out of the half-period and Ladder legs at four times the area).
     - Sampled project row ``drift_sigma`` (10 samples at slow, at most 0.3%) and ``duty_sigma`` at every corner; ``make mc-trim`` (16 samples at typical and 8 at slow) was not run for this design.
   * - H2
     - Vref leaves the comparator's input range hot at 1.08 V: margins of -12.6 to -51.9 mV at the crossings.
     - high
     - The input pair sits in its own n-well tied to its tail. The range is now the common-mode span over which the zeroed first stage balances within 20 mV with its tail current within 5%.
     - Project row ``vref_in_range_hot`` (``ladder`` at fast and 1.08 V, codes up to 95, eight above the highest trimmed code); the crossings table in the design notes (Input range hot at 1.08 V). Closed.
   * - H3
     - A false operating point of the ladder put the model 1.71% off at fast, -40 C, code 68.
     - high
     - R_s comes from a transient that steps every code; the model bench stops on an irregular string, and the ladder bench steps every code in one transient too.
     - ``tests/test_model_steps.py`` on every committed parameter file; ``model`` compares 34 points, with every 16th code at -40 and 125 C. Closed.
   * - H4
     - ``make typical`` fails on a fresh clone, because nothing builds the drawn core first.
     - high
     - Every simulating target depends on ``layout``, and ``.ci/run`` runs ``make typical`` on its clean clone before ``make check``.
     - ``.ci/run``. Closed.
   * - H5
     - Comparator B's input pair was placed at an uneven pitch, with its centroids 1.61 um apart.
     - high
     - Each pair and each mirror load is one group (dummy, A, B, B, A, dummy) at one pitch, with the spines kept out.
     - ``tests/test_layout_pairs.py`` reads the GDS and checks centroids and pitch, and fails on the old pitch and on an AABB order. Closed.
   * - H6
     - The drawn core has no boundary, pin shapes or wide rails.
     - medium
     - Taken by the drawn macro, later work.
     - Open, listed in ``signoff/pending``.
   * - H7
     - The EN gates break the kit's antenna rule, which the sign-off does not run.
     - medium
     - Taken by the drawn macro, later work.
     - Open, listed in ``signoff/pending``.
   * - H8
     - TOP_A and TOP_B were wired differently (81 against 97 fF).
     - medium
     - The capacitor array is AABB over BBAA, so a left-right mirror swaps C_A and C_B, and the reset switches are mirrored.
     - ``signoff extract signoff/core.toml core``: 77.8 and 77.3 fF, 0.5 fF apart (design notes, Drawn core with zeroed comparators). Closed.
   * - H9
     - EN falling 2 ns before SET glitched the internal enable.
     - medium
     - EN low is taken into a set-reset latch only while Q is high, and ENI, now driven, falls with Q; a MOS capacitor to VDD makes the latch power up disabled.
     - Project row ``power_down_entry_sweep`` (``wake@slow``, EN falling from 3 ns before the fifth SET to 1 ns after it). Closed.
   * - H10
     - A search whose target lies outside the counts it reached ends without error.
     - medium
     - Taken by the second range's trim logic, later work.
     - Open.
   * - H11
     - The search changes TRIM while EN is high, against the macro's pin rule.
     - medium
     - Taken by the second range's trim logic, later work.
     - Open.
   * - H12
     - The datasheet hid the mismatch result and named its runs only in comments.
     - medium
     - Every generated table and figure has a caption with its run and source, the trimmed-error section shows the drift over mismatch beside the corners, and the trim logic is described once, in the datasheet.
     - ``make datasheet``; ``tests/test_datasheet.py``. Closed.
   * - P1
     - A first stage zeroed in unity gain leaves (V_D1 - Vref) / (1 + A1), 3 to 7 mV that changes with temperature.
     - high
     - The second stage's trip point is stored through the coupling capacitor at D2's zeroing level, so that difference drops out.
     - ``threshold`` at every corner and ``range`` at slow and fast with zeroing in place.
   * - P2
     - The zeroing window, its capacitor and its noise did not fit together.
     - high
     - The window starts on the comparator's Q edge, before its capacitor's reset, runs a 0.5 pF MIM capacitor down through 81 kOhm of rppd, so it keeps its share of the R C half-period, and lasts until HOLD falls during the ready delay; the output stays clamped until D2 has left its zeroing level; the stored noise is in the jitter estimate.
     - ``jitter`` prints ``store_pct``; ``range`` at code 0 at every corner and at -40 C, 1.32 V (``range_high_duty``, ``range_high_duty_cold``, ``range_high_cold``).
   * - C1
     - With EN low, an operating point had the enable latch set and comparator A's coupling capacitor below its trip point, so the core sat enabled and stalled; EN low could not stop a stalled core.
     - high
     - A stop timer on a starved bias unit clears the enable latch and Q about 1.5 us after EN falls while the bias runs, so that ENI high with EN low is no operating point.
     - The model check at ``slow``, 125 C, 1.08 V, code 28 (debug copy) oscillates; a latch-only deck stalled in each phase stops; ``trim``, ``model`` and ``duty`` in the whole run.
   * - C2
     - Each core edge moved the bias current by 20%, through VBN's track beside the windows' DW lines and the window sinks' own edges, so ``bias_startup`` read the whole window.
     - high
     - VBN's track beside VSS and 1 pF on VBN in the bias block; the window sinks, first cascoded from a filtered VBC, went with the R C windows (C4).
     - ``bias@typical``, ``bias@slow``, ``bias@fast`` (374, 464 and 306 ns in the clean-clone run at commit d283e12). Closed.
   * - C3
     - After the 0.25 V dip at slow, HOLD ends while Vref is still low, and the first CLK pulses are 20 ns.
     - high
     - Not fixed; a hold that waits for the ladder (design notes, Supply dip at slow).
     - ``supply_dip_pulse`` (``dip@slow``), pending. Open.
   * - C4
     - Cold at 1.32 V the bias-timed window outlasted the half-period: 19% duty at code 0, and 8.3 MHz for ff MOS, wcs passives (80a3b7c, extracted).
     - high
     - R C window started from Q (P2).
     - ``range_high_duty_cold``, ``range_high_cold``; ``trim`` at ``ff_wcs_cold``. Closed.
