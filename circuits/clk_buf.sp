* clk_buf: local clock buffer, one per quarter-rate phase (600 MHz), non-inverting.
*
* Two static CMOS inverters.  The first stage may be large: its size sets most of the delay, and
* a small first stage would add 40-60 ps at ss.  The second stage drives the phase's whole load:
* three StrongARM clock pins (the pair and the error slicer or its dummy), one dfe_mux latch clock,
* the demux ck pin and the 50 fF spine (the spine is a wire estimate carried by the lane level).
* The StrongARM's kickback dummies took its pin from about 20 fF to 70-87 fF (the model bench's
* clocks step: 80 fF at tt, 87 fF at ff_hot), so a phase now carries some 310 fF at tt; the first
* sizing (16/36 um, 6/14 um) gave 66 ps edges at ss_hot with 20 um dummies, and these 28/62 um give
* 43 ps at ss_hot and 37 ps at ss_cold with the 17 um ones (slicer_path bench, 20-80 %).
* The phases are loaded equally (F10, dummies at the lane level).
*
* Fingers of 2 um (nmos) and 2 um (pmos) keep the drain junctions short; L is minimum (0.13 um).

.subckt clk_buf ck_in ck_out vdd vss
* stage 1: drives stage 2's ~130 fF of gate (fan-out ~4); PMOS 22/10 balances rise and fall delay
XN1 mid ck_in vss vss sg13_lv_nmos w=10u l=0.13u ng=5
XP1 mid ck_in vdd vdd sg13_lv_pmos w=22u l=0.13u ng=11
* stage 2: 28/62 um for <= 60 ps edges into the phase's ~310 fF at ss_hot; a weaker driver would
* also raise the delay's load sensitivity (F10 skew)
XN2 ck_out mid vss vss sg13_lv_nmos w=28u l=0.13u ng=14
XP2 ck_out mid vdd vdd sg13_lv_pmos w=62u l=0.13u ng=31
.ends clk_buf
