# anirx model (in part not built yet)

Architecture, section 6. Built so far: `channel.py` (the channel, its generated ladders and S21).
Still to build: `ctle.py`, `slicer.py`, `pda.py`, `stateye.py`, `plant.py`, `budget.py`, and the `model`
command bench. Rules they must follow, found after the plan was written (second review of the plan),
each with a row in `signoff/pending` until built:

## The voltage budget subtracts a mismatched slicer's trimmed offset (case 2)

The model takes its parameters only from block simulations in its own run, and only the trim bench draws
mismatch samples; a nominal slicer's trimmed offset is about 0 mV, so a budget built from it would
report a positive margin for parts whose real margin is negative. `budget.py` therefore runs the 30
fixed-seed trim samples itself (the same procedure as `slicer_trim`) and subtracts the worst residual
offset; until it does, it subtracts the specification's limit of 12 mV.

## Eye height and width against the applied threshold (case 3)

The eye is judged against the threshold the slicer actually applies, which is fixed while the previous
bit's residue moves with the sampling instant. Height is twice the smallest distance of any one or zero,
on its correct side, from the applied threshold (the +h1 slicer's threshold after a one, the -h1
slicer's after a zero) at the best sampling instant; width is the continuous span of sampling instants
around it over which that distance stays positive. `benches/lane.py` measures the transistor lane's eye
this way now; `pda.py` and `stateye.py` must use the same definitions.
