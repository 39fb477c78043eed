# Behavioural stand-ins (not product circuits)

These subcircuits have the ports of the blocks in `circuits/` but are ideal behaviour: B-sources,
switches and ideal R and C. They exist only to close the lane deck of `benches/lane.py` before the
transistor blocks existed (`make lane-behavioural`). The lane that CI and `signoff` run is transistors only;
nothing here is listed in `signoff/anirx.toml`. There is no behavioural demux: in this mode the lane script
compares the decisions at the four DFE latches (`d0..d3`) instead of the demux outputs.
