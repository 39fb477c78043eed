Design review
=============

The plan was reviewed before any circuit was drawn, and again after the first lane landed. Each
reviewer read only the specification and the plan (or, the second time, the landed lane) and worked
concrete cases through it. This table keeps every finding with its severity, the fix or the reason for
none, and the test or run that covers it. A run is named by its command; its figures are in the README's
table of results and in ``runs/``. "CI" is ``bash .ci/run`` on a clean clone (``runs/ci_signoff_run.txt``).

Severity: *high* breaks a binding row or the link at some corner; *medium* misstates a figure or a
margin; *low* is a trap for the designer that no row catches by itself.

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
     - ``model`` at five corners (DAC tables, ``dac_step_mv``, ``threshold_error_pct``); rows
       ``model_h1_error`` and ``threshold_in_lane``.
   * - F2
     - The slow corner was only hot, but devices near mid-rail are slowest cold (20 mV resolved in
       388 ps hot, 978 ps cold).
     - high
     - Five corners, the slow rows held at ss_hot and ss_cold.
     - Every row at its corners in CI.
   * - F3
     - Registers and time-outs lived in the word clock they supervise, so a stopped clock froze every
       time-out.
     - high
     - Registers, watchdog and a clock-alive detector in ``pclk``; handshakes and snapshots across.
     - ``logic`` cases ``clock_stop`` (clk300 stops mid-ADAPT and restarts, unrelated periods) and
       ``no_clock_at_start``; the Icarus reset test (``reset_unknown_outputs``).
   * - F4
     - Calibration ran once, but the lane works over 165 C: a 60 to 90 mV h1 drifts 7 to 15 mV.
     - medium
     - DAC step fixed in mV; DONE keeps tracking h1; a drift term in the voltage budget.
     - ``logic`` case ``drift``; ``dac_step_mv`` from ``model`` at five corners. The ``drift`` make
       target (codes found at tt used at other corners) is not built yet and is on the pending list.
   * - F5
     - A dead channel calibrated to DONE.
     - high
     - Level checks and a loss-of-signal watch in DONE.
     - ``logic`` cases ``dead_channel`` and ``signal_lost``.
   * - F6
     - ``cal_short`` cannot null a transmitter that is still sending, and TRIM ran straight into ADAPT.
     - high
     - TRIM waits for ``line_idle``; the S-curve width is checked; the plant leaks the line through
       ``cal_short`` by its measured gain.
     - ``logic`` case ``line_not_quiet``.
   * - F7
     - The slicers' input common mode was the TIA's trip point, where a StrongARM is slow.
     - high
     - ``bus_couple`` biases the bus at 0.7 vdd.
     - ``slicer_regen`` at both ss corners (row ``slicer_resolve``).
   * - F8
     - The DFE mux ring was combinational and its setup budget too small.
     - high
     - A latch after each mux, transparent while its phase clock is high.
     - ``lane`` at ff_hot (``lane_errors``, ``latch_errors``); rows ``model_timing_margin`` and
       ``model_hold_margin`` from ``model``.
   * - F9
     - The voltage budget read the limit eye as the half-eye.
     - high
     - The budget is built on the half-eye from measured terms, aiming at an 80 mV eye.
     - ``model`` (``voltage_margin_mv`` and its terms) at five corners.
   * - F10
     - The bench clock ignored the clock path's delay, and the phases carried unequal loads.
     - high
     - Equal loads with dummies; the sampling instant measured and used to place the clocks.
     - ``lane`` prints each phase's sampling offset (``phase0_offset_ps`` to ``phase3_offset_ps``).
   * - L1
     - ``clk300 = ck1 / 2`` capturing data aligned on ck1 was a race.
     - low
     - ``clk300`` divides ck3, whose edges fall 2 UI from the ck1 launches.
     - ``model`` prints each capture's margin (``hold_margin_ps``).
   * - L2
     - A self-synchronising PRBS7 checker counts each error three times.
     - low
     - The checker compares against its own free-running copy once locked.
     - ``logic`` case ``bit_error``.
   * - L3
     - "Resets low" was ambiguous for the StrongARM and the SR latch.
     - low
     - Outputs precharge to vdd; the SR latch takes active-low inputs through inverters into a NOR
       latch.
     - ``lane`` (``lane_errors``, ``latch_errors``) at five corners.
   * - L4
     - AC-coupled stages have no DC gain.
     - low
     - Boost is referred to the 10 MHz plateau; the coupling corner is 0.21 to 0.63 MHz.
     - ``ctle_ac`` at five corners.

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
     - ``logic`` cases ``late_transmitter`` (DONE) and ``no_data`` (FAIL ``no data``).
   * - 2
     - The voltage budget subtracts the trimmed offset of a slicer without mismatch (about 0 mV), so a
       part at its limits shows +10 mV for a true -2 mV.
     - high
     - The budget subtracts the specification's 12 mV, which ``slicer_trim`` holds for every one of 30
       mismatch samples.
     - ``slicer_trim`` (row ``slicer_residual_offset``, 30 samples); ``model`` (``vbudget_offset_mv``).
   * - 3
     - Eye height and width ignored where the slicer's threshold lies: the first tt lane had a 218 mV
       eye by the plan's definition and 26 errors.
     - high
     - Height and width are measured against the threshold the loop applies.
     - ``lane`` (rows ``eye_height``, ``eye_width``); the model's PDA and statistical eye use the same
       definition.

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
       both slicers, d settles 45 ps before the retimer's setup at ss_cold and 164 ps at ss_hot.
     - ``slicer_path`` at ss_hot and ss_cold (rows ``slicer_path_slack``, ``slicer_path_wrong_bits``);
       the model's sensitivity step.
   * - R2
     - The slicer's threshold follows the bus's source impedance: codes +-16 gave +-48.5 mV from an
       ideal source, +-57 mV at 30 ohm a side and +-72 mV at 100 ohm.
     - high
     - The kickback is neutralised at its cause: a dummy NMOS (17 x 0.2 um) on each StrongARM input,
       its source and drain on ck, gives back at each rising edge the charge that the input pair takes
       from the bus. The in-lane threshold's gain against the DAC went from 1.45 (tt) and 1.5
       (ss_cold) to between 0.96 and 1.06 over the five corners, worst threshold within 7.9 %
       (ff_cold). The clock pin grew from about 20 fF to 70-87 fF, and clk_buf was resized for 43 ps
       edges at ss_hot.
     - Row ``threshold_in_lane`` from ``model`` at five corners; ``slicer_path`` prints the clock
       edge.
   * - R3
     - A model built on the small-signal pulse or on 60 cursors misreads the eye: the AC pulse reads h0
       7 to 13 % high, and the coupling's tail closes the random-data eye while PRBS7 never shows it.
     - medium
     - The model takes the full-swing transient pulse with the slicers clocked, and the whole tail to
       20 us; the PDA is printed for PRBS7 and for random data.
     - ``model`` at five corners; row ``model_agreement`` from ``lane``.
   * - R4
     - The bench clocks were ideal sources on the ``clk_buf`` pins.
     - medium
     - Each bench clock comes through a kit inverter.
     - ``lane``, ``model`` and ``slicer_trim`` decks.
