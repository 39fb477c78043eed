* clk_buf: local clock buffer for one 600 MHz phase, non-inverting

.subckt clk_buf ck_in ck_out vdd vss
* stage 1
* The bench clock drives this input with 30 ps edges, so the stage may be large. Its size sets most
* of the delay. Fan-out ~3 into stage 2's ~70 fF of gate, PMOS 14/6 for equal rise and fall delay.
XN1 mid ck_in vss vss sg13_lv_nmos w=6u  l=0.13u ng=3
XP1 mid ck_in vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7

* stage 2
* Sized for 120 fF: two StrongARM clock gates, one dfe_mux latch clock, one error-slicer or dummy
* StrongARM, the demux ck pin and the 50 fF spine (carried by the lane level), with edges inside the
* 60 ps limit at ss_hot. A weaker driver would make the delay follow the load more, and a difference
* in load between the phases would then show as skew. Fingers of 2 um (nmos) and ~2.3 um (pmos) keep
* the drain junctions short.
XN2 ck_out mid vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XP2 ck_out mid vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18
.ends clk_buf
