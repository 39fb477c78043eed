* clk_buf: local clock buffer, one per quarter-rate phase (600 MHz), non-inverting.
*
* Two static CMOS inverters.  The input is driven by the bench clock (ideal, 0/vdd, 30 ps edges),
* so the first stage may be large: its size sets most of the delay, and a small first stage would
* add 40-60 ps at ss.  The second stage drives the phase's whole load: two StrongARM clock gates,
* one dfe_mux latch clock, one error-slicer-or-dummy StrongARM clock, the demux ck pin and the
* 50 fF spine (the spine is a wire estimate carried by the lane level, not here).  Sized for
* 120 fF total, the figure to use until the slicer pins are measured.
*
* Measured (scratch bench of this file: 600 MHz, 30 ps input edges, 120 fF), delay 50-50 %,
* edge 20-80 %, change of the mean delay for -20 / +20 fF:
*   corner    delay r/f (ps)   edge r/f (ps)   -20 fF / +20 fF      I(vdd)
*   tt         62 / 64          25 / 25          -2.2 / +2.2 ps     0.195 mA
*   ss_hot     84 / 86          35 / 36          -3.2 / +3.1 ps     0.183 mA
*   ss_cold    80 / 83          31 / 33          -2.8 / +2.7 ps     0.184 mA
*   ff_cold    47 / 48          19 / 19          -1.6 / +1.6 ps     0.209 mA
*   ff_hot     51 / 51          22 / 22          -1.9 / +1.8 ps     0.211 mA
* Edges at 140 fF: 40 ps worst (ss_hot).  A phase's pins (the model bench's clocks step at tt):
* three StrongARMs at 19.6 fF, a dfe_mux at 10.7 fF and the demux at 7.2 fF, with the 50 fF spine
* about 127 fF, near the 120 fF sized for.
* Load sensitivity about 0.15 ps/fF: a 10 ps skew budget allows ~65 fF of phase-to-phase load
* mismatch; the phases are still loaded equally (F10, dummies at the lane level).
*
* Fingers of 2 um (nmos) and ~2.3 um (pmos) keep the drain junctions short; L is minimum (0.13 um).

.subckt clk_buf ck_in ck_out vdd vss
* stage 1: drives stage 2's ~70 fF of gate (fan-out ~3); PMOS 14/6 balances rise and fall delay
XN1 mid ck_in vss vss sg13_lv_nmos w=6u  l=0.13u ng=3
XP1 mid ck_in vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7
* stage 2: 16/36 um gives <= 40 ps edges into 140 fF at ss_hot (limit 60 ps) with room for the
* real slicer pins; a weaker driver would raise the delay's load sensitivity (F10 skew)
XN2 ck_out mid vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XP2 ck_out mid vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18
.ends clk_buf
