* clk_buf: local clock buffer for one 600 MHz phase, non-inverting

.subckt clk_buf ck_in ck_out vdd vss
* stage 1
* The bench clock drives this input with 30 ps edges, so the stage may be large. Its size sets most
* of the delay, and a small first stage would add 40-60 ps at ss. Fan-out ~3 into stage 2's ~70 fF
* of gate, PMOS 14/6 for equal rise and fall delay.
XN1 mid ck_in vss vss sg13_lv_nmos w=6u  l=0.13u ng=3
XP1 mid ck_in vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7

* stage 2
* Sized for 120 fF: two StrongARM clock gates, one dfe_mux latch clock, one error-slicer or dummy
* StrongARM, the demux ck pin and the 50 fF spine (carried by the lane level). 16/36 um gives
* <= 40 ps edges into 140 fF at ss_hot (limit 60 ps). A weaker driver would raise the delay's load
* sensitivity (F10 skew). Fingers of 2 um (nmos) and ~2.3 um (pmos) keep the drain junctions short.
XN2 ck_out mid vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XP2 ck_out mid vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18
.ends clk_buf

* measured
* Scratch bench of this file at 600 MHz, 30 ps input edges, 120 fF load. Delay 50-50 %, edge
* 20-80 %, and the change of the mean delay for -20 / +20 fF:
*   corner    delay r/f (ps)   edge r/f (ps)   -20 fF / +20 fF      I(vdd)
*   tt         62 / 64          25 / 25          -2.2 / +2.2 ps     0.195 mA
*   ss_hot     84 / 86          35 / 36          -3.2 / +3.1 ps     0.183 mA
*   ss_cold    80 / 83          31 / 33          -2.8 / +2.7 ps     0.184 mA
*   ff_cold    47 / 48          19 / 19          -1.6 / +1.6 ps     0.209 mA
*   ff_hot     51 / 51          22 / 22          -1.9 / +1.8 ps     0.211 mA
* Edges at 140 fF are 40 ps worst (ss_hot). The model bench's clocks step (tt) measures a phase's
* pins as three StrongARMs at 19.6 fF, a dfe_mux at 10.7 fF and the demux at 7.2 fF, about 127 fF
* with the 50 fF spine. The load sensitivity of about 0.15 ps/fF lets a 10 ps skew budget absorb
* ~65 fF of phase-to-phase mismatch, but the phases are still loaded equally (F10).
