Design review
=============

The plan was reviewed before any circuit was drawn, and again after the first lane landed. Each
reviewer read only the specification and the plan (or, the second time, the landed lane) and worked
concrete cases through it. The tables keep every finding with its severity, the fix or the reason for
none, and what covers it.

The coverage column names a row, a bench, a unit test (``file::test``), a fault or a recorded run. A
row is a ``[[spec]]`` entry that ``signoff run signoff/anirx.toml`` judges at its corners, and "CI"
means that run, made by ``bash .ci/run`` on a clean clone (``runs/ci_signoff_run.txt``). A bench
figure that no row judges is printed by the bench and kept in ``runs/``. Where a finding stays
open, the row says so and gives its key in ``signoff/pending``.

A *high* finding breaks a binding row or the link at some corner. A *medium* one misstates a figure
or a margin, and a *low* one is a trap for the designer that no row catches by itself.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - A current DAC into the StrongARM's integrating nodes is not linear and its step follows gm: 40 to
       160 uA gave 38 to 416 mV, and a true h1 of 60 mV was applied as 32 mV.
     - high
     - The threshold is a second input pair equal to the main pair on the same tail, so the slicer flips
       where the input equals the DAC's output. The DAC's step is a ratio of rppd lengths times a
       fraction of vdd (``slicer_dac``, ``lane_bias``).
     - Rows ``model_h1_error`` (CI, five corners) and ``threshold_in_lane`` from ``model``, which
       also prints the DAC tables and ``dac_step_mv``; fault ``slicer_dac_bit4_weight`` (caught by
       ``model_h1_error_ss_hot``). Whether ``threshold_in_lane`` is met is kept in ``signoff/pending``.
   * - F2
     - The slow corner was only hot, but devices near mid-rail are slowest cold (20 mV resolved in
       388 ps hot, 978 ps cold).
     - high
     - Five corners, the slow rows held at ss_hot and ss_cold.
     - The five corners of ``signoff/anirx.limits.toml``, with rows ``slicer_resolve``,
       ``eye_height``, ``eye_width``, ``slicer_path_slack`` and ``slicer_path_wrong_bits`` held at
       ss_hot and ss_cold in CI. Four crossed corners run outside CI (``runs/crossed.txt``), and
       the one that fails there is open in ``signoff/pending`` (``crossed-ff_cold_wcs``).
   * - F3
     - Registers and time-outs lived in the word clock they supervise, so a stopped clock froze every
       time-out.
     - high
     - Registers, watchdog and a clock-alive detector in ``pclk``; handshakes and snapshots across.
     - ``logic`` cases ``clock_stop`` (clk300 stops mid-ADAPT and restarts, unrelated periods) and
       ``no_clock_at_start`` (row ``logic_failures``); the Icarus reset test (row
       ``logic_reset_unknowns``).
   * - F4
     - Calibration ran once, but the lane works over 165 C: a 60 to 90 mV h1 drifts 7 to 15 mV.
     - medium
     - DAC step fixed in mV; DONE keeps tracking h1; a drift term in the voltage budget.
     - ``logic`` case ``drift`` (row ``logic_failures``); ``dac_step_mv`` printed by ``model`` at
       five corners; ``make drift``, the lane at ss_hot and ff_cold on the codes found at tt, outside
       CI (``runs/drift.txt``: no errors, 12 mV of eye lost at ss_hot).
   * - F5
     - A dead channel calibrated to DONE.
     - high
     - Level checks and a loss-of-signal watch in DONE.
     - ``logic`` cases ``dead_channel`` and ``signal_lost`` (row ``logic_failures``).
   * - F6
     - ``cal_short`` left a live line at the slicers, and TRIM ran straight into ADAPT.
     - high
     - ``cal_short`` opens the first CTLE stage's gates from the line and shorts them; TRIM waits
       for ``line_idle``; S-curve width checked.
     - Row ``live_trim``; ``logic`` case ``line_not_quiet``.
   * - F7
     - The slicers' input common mode was the TIA's trip point, where a StrongARM is slow.
     - high
     - ``bus_couple`` biases the bus at 0.7 vdd.
     - Row ``slicer_resolve`` from ``slicer_regen`` at ss_hot and ss_cold on the extracted pair
       (CI), and row ``resolve`` of ``signoff/slicer_pair.toml``.
   * - F8
     - The DFE mux ring was combinational and its setup budget too small.
     - high
     - A latch after each mux, transparent while its phase clock is high.
     - Row ``lane_errors`` at five corners, ff_hot included, with ``latch_errors`` printed beside
       it (``runs/lane_ff_hot.txt``); rows ``model_timing_margin`` and ``model_hold_margin`` from
       ``model`` (CI).
   * - F9
     - The voltage budget read the limit eye as the half-eye.
     - high
     - The budget is built on the half-eye from measured terms, aiming at an 80 mV eye.
     - Row ``model_voltage_margin`` from ``model`` at five corners (CI), which prints its terms;
       ``tests/test_model_budget.py::test_voltage_budget_on_the_half_eye``.
   * - F10
     - The bench clock ignored the clock path's delay, and the phases carried unequal loads.
     - high
     - Equal loads with dummies; the sampling instant measured and used to place the clocks.
     - ``lane`` prints each phase's sampling offset (``phase0_offset_ps`` to
       ``phase3_offset_ps``, ``runs/lane_tt.txt`` and the other ``runs/lane_*.txt``), and
       ``tests/test_lane_bench.py::test_sampled_where_is_the_mean_delay_after_the_bench_edges``
       checks the measure. No row judges the offsets.
   * - L1
     - ``clk300 = ck1 / 2`` capturing data aligned on ck1 was a race.
     - low
     - ``clk300`` divides ck3, whose edges fall 2 UI from the ck1 launches.
     - Row ``model_hold_margin`` (``hold_margin_ps``, the least margin of every capture) from
       ``model`` at five corners (CI).
   * - L2
     - A self-synchronising PRBS7 checker counts each error three times.
     - low
     - The checker compares against its own free-running copy once locked.
     - ``logic`` case ``bit_error`` (row ``logic_failures``).
   * - L3
     - "Resets low" was ambiguous for the StrongARM and the SR latch.
     - low
     - Outputs precharge to vdd; the SR latch takes active-low inputs through inverters into a NOR
       latch.
     - Row ``lane_errors`` at five corners (CI), with ``latch_errors`` printed beside it
       (``runs/lane_*.txt``).
   * - L4
     - AC-coupled stages have no DC gain.
     - low
     - Boost is referred to the 10 MHz plateau; the coupling corner is 0.21 to 0.63 MHz.
     - Rows ``ctle_boost_top`` and ``ctle_boost_low`` from ``ctle_ac`` at five corners (CI). The
       coupling corner (``hp_corner_mhz``) is printed by the bench and judged by no row.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The sequencer goes from TRIM straight to ADAPT on a line that is still idle, so the levels settle
       near 0 and the checks report ``no signal`` on a healthy link.
     - high
     - A WAIT_DATA state releases ``cal_short``, shows trim done, and waits for ``line_idle`` to clear
       and a settling count, with its own time-out.
     - ``logic`` cases ``late_transmitter`` (DONE) and ``no_data`` (FAIL ``no data``), row
       ``logic_failures``.
   * - 2
     - The voltage budget subtracts the trimmed offset of a slicer without mismatch (about 0 mV), so a
       part at its limits shows +10 mV for a true -2 mV.
     - high
     - The budget subtracts the specification's 12 mV, which ``slicer_trim`` holds for every one of 30
       mismatch samples.
     - Row ``slicer_residual_offset`` from ``slicer_trim`` (30 samples, CI); ``vbudget_offset_mv``
       printed by ``model`` (``runs/model_five_corners.txt``).
   * - 3
     - Eye height and width ignored where the slicer's threshold lies: the first tt lane had a 218 mV
       eye by the plan's definition and 26 errors.
     - high
     - Height and width are measured against the threshold the loop applies.
     - Rows ``eye_height`` and ``eye_width`` from ``lane`` (CI);
       ``tests/test_model_eye.py::test_known_eye_against_applied_thresholds`` and
       ``tests/test_model_pda.py::test_h1_sign_against_thresholds`` for the model's definition.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss_cold a one after a zero reached the retimer right at 10 mV and wrong at 5 mV; the losing
       StrongARM output dipped below vdd/2 at 1 mV and set both SR inputs.
     - high
     - The SR latch's input inverters trip lower (NMOS 1.6 um against PMOS 1.2 um: 0.55 V at ss_cold),
       below the losing output's dip. The dfe_mux takes the latch's q_n into one tristate inverter a
       slicer, enabled by ck and the selection, which drives d itself: a one reaches d through an
       inverter, a NOR and the tristate, a zero through one NOR more. At +-3 mV, both polarities and
       both slicers, d settles 67 ps before the retimer's setup at ss_cold and 142 ps at ss_hot.
     - Rows ``slicer_path_slack`` and ``slicer_path_wrong_bits`` from ``slicer_path`` at ss_hot and
       ss_cold (CI); the model's sensitivity step (``vbudget_sensitivity_mv``) and
       ``tests/test_lane_bench.py::test_sensitivity_brackets_or_takes_the_smallest``.
   * - R2
     - The slicer's threshold follows the bus's source impedance: codes +-16 gave +-48.5 mV from an
       ideal source, +-57 mV at 30 ohm a side and +-72 mV at 100 ohm. In the model bench the
       in-lane threshold came out 1.45 x the DAC's value at tt and 1.5 x at ss_cold.
     - high
     - Most of that figure was the bench's (C2 below): every deck started the AC-coupled bus at its
       operating point, about 50 mV from where the clocked StrongARMs hold it (2 pF coupling). With the bus at its
       steady state the gain was 1.10 at tt, because each evaluation pulls the bus below the threshold
       nodes, which hold on their MIMs. The threshold DACs' common mode went from 0.70 to 0.6875 vdd,
       the bus's level during the evaluation: worst threshold 1.9 to 6.8 % from its DAC at four
       corners on the schematic slicers. Kickback dummies on the inputs were tried first and dropped
       (C1).
     - Row ``threshold_in_lane`` from ``model`` at five corners; whether it is met is kept in
       ``signoff/pending``.
   * - R3
     - A model built on the small-signal pulse or on 60 cursors misreads the eye: the AC pulse reads h0
       7 to 13 % high, and the coupling's tail closes the random-data eye while PRBS7 never shows it.
     - medium
     - The model takes the full-swing transient pulse with the slicers clocked, and the whole tail to
       20 us; the PDA is printed for PRBS7 and for random data.
     - Row ``model_agreement`` from ``lane`` at five corners (CI);
       ``tests/test_model_pda.py::test_the_tail_out_to_20_us`` and
       ``tests/test_model_pda.py::test_prbs7_folds_the_tail_modulo_127``.
   * - R4
     - The bench clocks were ideal sources on the ``clk_buf`` pins.
     - medium
     - Each bench clock comes through a kit inverter.
     - The ``lane``, ``model`` and ``slicer_trim`` decks (``bench_clock`` in ``benches/decks/parts.sp``);
       ``tests/test_lane_bench.py::test_bench_clock_places_its_first_edge``.

Review of the changed slicer path
---------------------------------

The mends of R1 and R2 changed the slicer, so the changed plan was reviewed again, by a reviewer who
read only the specification and the changed plan (then: SR latch inputs tripping low with a one-gate
set, and clocked dummy devices on the StrongARM inputs to neutralise the kickback). The reviewer ran
scratch ngspice decks of a reduced slicer bus (four ``clk_buf``, twelve StrongARMs, ``bus_couple``,
a 300 ohm source in place of the CTLE).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The input dummies do not bring the threshold within 10 %: on the reduced bus with its common
       mode held at steady state, gain 1.40 (tt) with none, 1.31 with 9 um (equal charge), 1.22 with
       18 um. In four phases, phase k's dummies switch off as phase k-2's switch on, and their charges
       cancel on the shared bus.
     - high
     - Confirmed in the model bench once the bus was settled: gain 1.10 at tt with and without 17 um
       dummies, while the dummies took 13 % of h0 (172 to 150 mV) through the bus's load. The dummies
       went; the threshold DACs' common mode moved to the bus's evaluation level (R2).
     - Row ``threshold_in_lane`` from ``model`` at five corners; whether it is met is kept in
       ``signoff/pending``.
   * - C2
     - Short transistor decks start the AC-coupled bus at its operating point, about 45 mV away from
       where the clocked StrongARMs hold it, and bus_couple's 1.1 us constant keeps it there for the
       whole deck (47.6 mV low at 0 to 10 ns, 42.7 mV at 120 to 130 ns, tt).
     - high
     - Every deck on the real bus (full-swing response, in-lane thresholds, the lane) starts the bus
       where its clocked mean sits at rest, found by one short run on an idle line (the ``settle``
       deck), with bus_couple's bias node held at rest; a deck whose mean lies more than 5 mV from
       rest fails.
       ``slicer_trim`` is not settled this way: its thresholds sit within a few mV of zero, where the
       gain error moves them little.
     - ``bus_cm_shift_mv`` printed by ``lane`` (``runs/lane_tt.txt`` and the other
       ``runs/lane_*.txt``); the 5 mV check stops ``model`` and ``lane``, and
       ``tests/test_lane_bench.py::test_check_settled_within_and_beyond_either_side`` and
       ``tests/test_lane_bench.py::test_settle_moves_the_start_by_the_shift_over_the_slope`` cover it.
   * - C3
     - Only 340 fF a side holds the threshold nodes' common mode (the third MIM is across the pair),
       so the threshold pair's own kick swings it 818.6 to 861.0 mV a cycle at tt.
     - medium
     - Larger MIMs (30 x 30 um a side) were tried: worst threshold 8.2 % at tt against 12.3 %,
       against 2.8 % for the common-mode move of R2, which was kept instead. The swing stays, and the
       in-lane table measures it.
     - Row ``threshold_in_lane``; whether it is met is kept in ``signoff/pending``.
   * - C4
     - ``bus_couple``'s loss was over its 1 dB: twelve StrongARMs (eight DFE, the error slicer and
       three dummies) load the bus, about 354 fF a side with the wire, so 2 pF lost 1.41 dB, and the
       input dummies made it 2.09 dB.
     - medium
     - Coupling capacitors 4 pF (0.7 dB); ``ctle_ac`` loads the bus with 350 fF a side.
     - ``ctle_ac`` at five corners, which loads the bus with 350 fF a side and prints
       ``bus_loss_db`` (no row judges it); the loss lowers the full-swing h0 that rows
       ``eye_height`` and ``model_voltage_margin`` judge (CI).
   * - C5
     - The input dummies added about 100 fF to each phase's clock: edges 46.8 / 50.2 ps at ss_hot.
     - low
     - The dummies went, and ``clk_buf`` keeps its first sizing for about 121 fF a phase.
     - ``ck_edge_ps`` printed by ``slicer_path``, the ``clk_buf`` edge with a phase's transistor
       load, at ss_hot and ss_cold (``runs/benches_quick.txt``). No row judges it.
   * - C6
     - The dummies would have cost about 0.15 pJ/bit.
     - low
     - The dummies went.
     - Row ``energy`` from ``lane`` at tt (CI).
   * - C7
     - No fault in the low-trip SR latch, but a trap: cutting only the set path to one gate makes the
       two polarities unequal (q 488 ps against 552 ps at ss_cold, 3 mV).
     - low
     - ``slicer_path`` runs both polarities on both slicers.
     - Rows ``slicer_path_slack`` and ``slicer_path_wrong_bits`` at ss_hot and ss_cold (CI).

Review of the first version
---------------------------

Held on the finished first version, from a clean-clone sign-off run, each netlist and bench read as
a designer would, with short scratch runs of one deck at one corner. The findings that this version
has closed are listed here; the others are taken up by the second version's parts (phase
interpolators and clock recovery, the front end's second cut, the IIR tap).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D6
     - The operating point relied on 10 Gohm shunts: without ``rshunt`` the ss_cold lane's operating
       point failed (singular at CTLE stage 2's feedback node, trouble at ``iref``), and a crossed
       corner stopped at ``iref`` even with them.
     - medium
     - Every node has a DC path in the circuit, with its reason beside the device, and no deck sets
       ``rshunt`` (``benches/spice.py`` writes every deck's options).
     - Every deck of ``model``, ``lane`` and ``lane19`` at its corners, and the block benches, in
       CI (``runs/ci_budget.txt``); the operating points at the five and the crossed corners in
       ``runs/rshunt.txt``.

Review of the second version's plan
-----------------------------------

Held on the plan of the second version before any of it was built. The findings on clock recovery
and the IIR tap are answered in the plan and get their rows with those parts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S3
     - The CPU plan did not close: the first version's CI took 185 CPU-minutes, and 1 h 54 min on
       two cores, six minutes inside the limit, before any part of the second version.
     - high
     - A budget for every bench, kept measured on two cores at every issue. The model steps measure
       only what training, the budgets and the model's eye take, each a plain deck; the slicer decks
       hold the drawn pair with its DACs at a fixed code as their Thevenin equivalent; the lane deck
       runs a shorter preamble and trailer; the line carries its delay in ``T`` lines; the trim
       bench, the flow and the faults are cheaper. Budgets are on the reference scale (T6).
     - ``runs/ci_budget.txt``: each bench's CPU seconds at each corner and sample, the faults', the
       sum and the wall time of ``taskset -c 0,1 bash .ci/run`` on a clean clone, on the machine and
       on the reference scale. What is over its line is kept in ``signoff/pending``.

Review of the cost work
-----------------------

Held on the tree after the first cost work landed: the changed decks, the channel's fitted network,
the pending list and the CI records read as a designer would, a clean-clone CI on two cores, and
scratch runs of the model bench and the thresholds deck. T2 (the CDR slicer's kick on phase 2) and T7
(the DACs' static code inverters) are taken up with the CDR slicer and the new DACs. T8 found that
half the logic's flip-flops are second copies of parameters and status, and showed that both copies
are needed, so they stay.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The thresholds deck held a live error StrongARM at +171 mV on phase 2, where the lane holds a
       code-0 dummy, so ``threshold_in_lane`` read that context: 14.7 % at ss_hot was a steady 2.0 mV,
       not scatter.
     - medium
     - The deck holds phase 2 as the lane does: the error slicer's code-0 dummy with its SR latch, on
       the lane's divider and MIMs, shared with the context phases' third StrongARMs. Phase 0's error
       slicer gives L11 and L01 in segments of their own, and the model takes a threshold table a
       phase where the phases differ by more than the deck's 1.0 mV. At ss_hot phase 2 still reads
       2.4 to 2.9 mV below phase 0, the kick that T2 puts on phase 2's third StrongARM.
     - ``tests/test_thresholds_context.py`` (the deck's phase-2 context against ``lane_core``); row
       ``threshold_in_lane`` at five corners (``runs/threshold_in_lane.txt``). It stays over at
       ss_hot, and ``signoff/pending`` gives the measured cause.
   * - T3
     - Benches shared deck outputs through a store kept between runs (``build/spice_runs``), so the
       model bench met its CPU line at three corners only by taking the lane's decks (732 CPU s
       against 947), and a bench's cost depended on the run order.
     - medium
     - The store went. Every deck runs in its own bench's folder from nothing.
     - ``tests/test_spice_run.py::test_identical_inputs_run_again``; the model bench at full cost in
       ``runs/ci_budget.txt``.
   * - T4
     - The written channel network's DC series resistance was 10.2 ohm a leg against the line's
       14.6 ohm, and the passivity test could not see it; a run's mode admittance dipped to
       -1.0e-11 S at 45 Hz.
     - low
     - The fits of Zc and H are held to their exact values at DC, where they see a 10 nS/m leakage that
       stops Zc rising below about 10 Hz, and the netlists carry ten digits. Each leg now reads the
       line's 14.57 ohm (17.27 ohm for 19 dB), and the least mode conductance is +2.2e-9 S.
     - ``tests/test_channel.py``: every run's even- and odd-mode conductance from DC to 1 THz and every
       leg's DC resistance, both by ngspice on the committed netlists; the channel rows
       (``runs/channel_dc.txt``).
   * - T5
     - signoff's queue left a core idle: the flow started 53 minutes in and ran alone for 16
       minutes, and the DAC fault's five serial model runs left a core idle for 15.
     - medium
     - The locked limits list the longest runs first, and the DAC fault is aimed at the project's
       row ``model_h1_error_ss_hot``, one model run.
     - Fault ``slicer_dac_bit4_weight`` caught by ``model_h1_error_ss_hot``; the two-core wall time in
       ``runs/ci_budget.txt``.
   * - T6
     - CPU seconds do not carry between machines: the same tt lane deck took 654 CPU s on one and
       288 s on another.
     - medium
     - Budgets on a reference scale, 12.4 us a MOS and Newton iteration on the tt lane deck. The lane
       bench prints its deck's MOS count, iterations and CPU (``deck_mos``,
       ``deck_us_per_mos_iteration``).
     - ``tests/test_mos_count.py``; ``runs/ci_budget.txt`` with the machine's scale, each bench's CPU
       and the two-core wall time, measured and scaled.
