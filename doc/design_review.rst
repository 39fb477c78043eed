Second review of the plan: cases that held
==========================================

A second review read the plan and the specification and found the cases below; nothing was
simulated by it. Each case that held for the plan is entered here in short, with what was run to show
it and what now stands. The project's table of the first review's findings is ``doc/review.md``.

1. The sequencer adapts on a line that is still idle
----------------------------------------------------

The plan's sequencer goes from TRIM straight to ADAPT. The SoC needs far longer than a word clock to
learn that trim is over and to restart the far end, so ADAPT starts on an idle line; with h1 = 0 the
trimmed slicers turn noise into random bits, both levels settle near 0 mV, and the level checks report
FAIL ``no signal`` on a healthy link. A plant that sends data as soon as TRIM ends hides it.

*Held* (by reading: the plan's section 5 has no state between TRIM and ADAPT). *Not built yet*: the
logic comes next. The rule is written into the logic's description (``rtl/README.md``: a WAIT_DATA
state that releases ``cal_short``, reports trim done and waits for ``line_idle`` to clear and the
coupling to settle, with its own time-out, and cocotb cases with a late transmitter and with none).
Pending row ``case-wait-data``.

2. The voltage margin subtracts the offset of a slicer without mismatch
----------------------------------------------------------------------

The model takes its parameters only from its own run at one corner, and only the trim bench draws
mismatch, so the budget would subtract a nominal slicer's trimmed offset of about 0 mV; a design at
its limits (half-eye 20, residual 12, h1 error 4, drift 3, sensitivity 3 mV) would show +10 mV for a
true -2 mV.

*Held* (by reading: the plan's sections 4, 6 and 7 give the model no mismatch samples). *Not built
yet*: the model comes next. The rule is written into the model's description (``model/README.md``:
the model bench runs the 30 fixed-seed trim samples itself and subtracts the worst residual, and until
then the specification's 12 mV). Pending row ``case-margin-mismatch``.

3. Eye height and width ignore where the slicer threshold lies
--------------------------------------------------------------

The plan measured each conditional eye's opening whatever the threshold, as if h1 were adapted again at
every sampling instant. The slicer's threshold is fixed while the previous bit's residue moves.

*Held, and shown*: the first transistor lane run at tt (``signoff sim signoff/anirx.toml lane --corner
tt``, before the transmitter's start level was mended; ``doc/failures.md``, lane bench, item 4) made 26
errors in 254 bits. The plan's definition gave that lane a 218 mV, 0.93 UI eye
(``eye_height_open_mv``, ``eye_width_open_ui``). Measured against the applied thresholds, the eye was
19 mV and 0.24 UI (``eye_height_mv``, ``eye_width_ui``).

*Fixed* in the lane bench (``benches/lane.py``). Height is twice the smallest distance of any one or
zero, on its correct side, from the threshold the slicer applies: the +h1 slicer's measured threshold
after a one, the -h1 slicer's after a zero. It is taken at the best sampling instant. Width is the
continuous span of instants around that one over which the distance stays positive. The rows
``eye_height`` and ``eye_width`` judge these figures. The bench still prints the plan's figures beside
them, for comparison only. The model must use the same definitions (``model/README.md``); it is not
built yet.
