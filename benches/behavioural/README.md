# Behavioural stand-ins (not product circuits)

These subcircuits have the ports of the blocks in `circuits/` but are ideal behaviour: B-sources,
switches and ideal R and C. They closed the first lane deck before the transistor blocks existed;
the lane bench has no behavioural mode now. The lane that CI and `signoff` run is transistors only;
nothing here is listed in `signoff/anirx.toml`. There is no behavioural demux: that lane compared the
decisions at the four DFE latches (`d0..d3`) instead of the demux outputs.
