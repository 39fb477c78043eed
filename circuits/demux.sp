* demux: retimer, aligner and 1:2 demultiplexer of the four phases, 8 + 2 bits at 300 MHz

* demux_dff
* Positive-edge static D flop, transmission-gate master-slave with clocked-inverter keepers (cn is
* the complement of cp). Static rather than TSPC, because the flops must hold with the clocks
* stopped (the logic's reset and clock-stop cases), and because a precharged node would leak at
* ff_hot over the 3.3 ns clk300 period and a ratioed stage would drift with the corners.
.subckt demux_dff d q cp cn vdd vss
* input inverter, 0.5/1.0 um (about 2 fF at d), isolates the master from the wire
XNI x1 d vss vss sg13_lv_nmos w=0.5u l=0.13u
XPI x1 d vdd vdd sg13_lv_pmos w=1.0u l=0.13u
* master, open while cp low
XNTM m cn x1 vss sg13_lv_nmos w=0.5u l=0.13u
XPTM m cp x1 vdd sg13_lv_pmos w=0.5u l=0.13u
XNM mb m vss vss sg13_lv_nmos w=0.5u l=0.13u
XPM mb m vdd vdd sg13_lv_pmos w=1.0u l=0.13u
* master keeper, on while cp high (minimum widths, it only holds)
XNKM1 km1 mb vss vss sg13_lv_nmos w=0.3u l=0.13u
XNKM2 m cp km1 vss sg13_lv_nmos w=0.3u l=0.13u
XPKM1 kp1 mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPKM2 m cn kp1 vdd sg13_lv_pmos w=0.3u l=0.13u
* slave, open while cp high
XNTS s cp mb vss sg13_lv_nmos w=0.5u l=0.13u
XPTS s cn mb vdd sg13_lv_pmos w=0.5u l=0.13u
XNS sb s vss vss sg13_lv_nmos w=0.5u l=0.13u
XPS sb s vdd vdd sg13_lv_pmos w=1.0u l=0.13u
* slave keeper, on while cp low
XNKS1 ks1 sb vss vss sg13_lv_nmos w=0.3u l=0.13u
XNKS2 s cn ks1 vss sg13_lv_nmos w=0.3u l=0.13u
XPKS1 kq1 sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPKS2 s cp kq1 vdd sg13_lv_pmos w=0.3u l=0.13u
* output inverter: 0.7/1.4 um for the next flop, or a q / qe pin (about 10 fF of wire)
XNO q sb vss vss sg13_lv_nmos w=0.7u l=0.13u
XPO q sb vdd vdd sg13_lv_pmos w=1.4u l=0.13u
.ends demux_dff

* demux_div
* The divide-by-two flop. It is demux_dff with pull-up-only keepers, so a latch node holds a 1
* statically and a 0 only dynamically, refreshed every half ck3 period (833 ps). The ff_hot runs
* show no upset. With the clocks stopped low (stopn low) the slave's keeper is preset, so the
* operating point has a single solution, s = 1, and the divider needs neither a reset nor an .ic.
* The start phase is the same at every corner (ck3 low at t = 0, so clk300 starts high and falls
* at the first ck3 rising edge).
.subckt demux_div d q cp cn stopn vdd vss
XNI x1 d vss vss sg13_lv_nmos w=0.5u l=0.13u
XPI x1 d vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XNTM m cn x1 vss sg13_lv_nmos w=0.5u l=0.13u
XPTM m cp x1 vdd sg13_lv_pmos w=0.5u l=0.13u
XNM mb m vss vss sg13_lv_nmos w=0.5u l=0.13u
XPM mb m vdd vdd sg13_lv_pmos w=1.0u l=0.13u
* master half keeper (pull-up), on while cp high
XPKM1 kp1 mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPKM2 m cn kp1 vdd sg13_lv_pmos w=0.3u l=0.13u
XNTS s cp mb vss sg13_lv_nmos w=0.5u l=0.13u
XPTS s cn mb vdd sg13_lv_pmos w=0.5u l=0.13u
XNS sb s vss vss sg13_lv_nmos w=0.5u l=0.13u
XPS sb s vdd vdd sg13_lv_pmos w=1.0u l=0.13u
* slave half keeper (pull-up), on while cp low
XPKS1 kq1 sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPKS2 s cp kq1 vdd sg13_lv_pmos w=0.3u l=0.13u
* keeper preset while the clocks are stopped
* Without it a 0 on s is held by about 1 pA of leakage at ss_cold, and the whole lane's operating
* point did not converge there without rshunt (which held that 0 instead, so clk300 started low at
* tt, ss_cold and ff_cold). It sits on kq1 rather than s, so s carries no extra load while the
* slave is open (clk300 edges within 1 ps, scratch runs at three corners).
XPR kq1 stopn vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* output inverter: the clk300 buses' first inverter and the feedback inverter
XNO q sb vss vss sg13_lv_nmos w=1.0u l=0.13u
XPO q sb vdd vdd sg13_lv_pmos w=2.0u l=0.13u
.ends demux_div

* demux_ckin
* One per ck pin, the same for all four phases: each pin drives one input inverter whatever number
* of flops its phase clocks, so the pins' capacitance is equal (F10). Estimated about 5 fF, measured
* 7.18 fF each and equal to 0.01 fF (charge over swing on the rising edge, tt). ckn = not ck and
* ckp = ck are the phase's local buses.
.subckt demux_ckin ck ckp ckn vdd vss
* 1.2/2.4 um for up to five flops on ckn (8 um of gate) and the second inverter
XN1 ckn ck vss vss sg13_lv_nmos w=1.2u l=0.13u
XP1 ckn ck vdd vdd sg13_lv_pmos w=2.4u l=0.13u
* 2.4/4.8 um, so ckp follows ckn by ~20 ps and the TGs' 0-0 overlap stays short
XN2 ckp ckn vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
XP2 ckp ckn vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
.ends demux_ckin

.subckt demux ck0 ck1 ck2 ck3 d0 d1 d2 d3 e0 q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clk300 vdd vss
* Times below are in UI (416.7 ps) modulo 4, and ck_k rises at k. Bit n is sampled by phase
* (n mod 4) at n, and d_k holds it from at most n + 1.2 to n + 4. No capture takes its data from
* its own clock edge.

* clock pins
* identical input buffers (equal pin capacitance, F10)
XC0 ck0 c0p c0n vdd vss demux_ckin
XC1 ck1 c1p c1n vdd vss demux_ckin
XC2 ck2 c2p c2n vdd vss demux_ckin
XC3 ck3 c3p c3n vdd vss demux_ckin

* retimers
* d_k on ck(k+2) rising, captured at n+2, a 2 UI hop from its launch (dfe_mux latch or error
* slicer, ck0 for R0 and RE). R3 is already in the ck1 word domain.
XR0 d0 r0 c2p c2n vdd vss demux_dff
XRE e0 re c2p c2n vdd vss demux_dff
XR1 d1 r1 c3p c3n vdd vss demux_dff
XR2 d2 r2 c0p c0n vdd vss demux_dff
XR3 d3 r3 c1p c1n vdd vss demux_dff

* aligners into the ck1 domain
* A0 and AE capture at n+5 (3 UI hop, setup 3 UI, hold 1 UI), A1 at n+4 (2 UI), A2 at n+3 (1 UI,
* setup 1 UI, hold 3 UI). After each ck1 edge (time 5 of a quad 0..3) {A0 A1 A2 R3} holds the
* quad b0 b1 b2 b3 in received order and AE holds e0 of b0, stable for 4 UI.
XA0 r0 a0 c1p c1n vdd vss demux_dff
XAE re ae c1p c1n vdd vss demux_dff
XA1 r1 a1 c1p c1n vdd vss demux_dff
XA2 r2 a2 c1p c1n vdd vss demux_dff

* divide-by-two on ck3
* clk300 toggles at ck3 rising, so its edges fall 2 UI after the ck1 edges that launch the quad,
* in the middle of the quad's 4 UI window. The divider is deliberately not on ck1, the clock that
* launches the data it times (L1).
XDIV divd divq c3p c3n stopn vdd vss demux_div
XDF divd divq vss vss sg13_lv_nmos w=0.5u l=0.13u
XDFP divd divq vdd vdd sg13_lv_pmos w=1.0u l=0.13u
* clocks stopped: stopn = NAND of the four ckn
* It is low only while all four phases are low. While they run one phase is always mid-pulse, so
* stopn stays within 30 mV of vdd (scratch, tt, ss_cold, ff_hot). Minimum devices on the ckn buses.
XSN0 stopn c0n sn0 vss sg13_lv_nmos w=0.15u l=0.13u
XSN1 sn0 c1n sn1 vss sg13_lv_nmos w=0.15u l=0.13u
XSN2 sn1 c2n sn2 vss sg13_lv_nmos w=0.15u l=0.13u
XSN3 sn2 c3n vss vss sg13_lv_nmos w=0.15u l=0.13u
XSP0 stopn c0n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XSP1 stopn c1n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XSP2 stopn c2n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XSP3 stopn c3n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* clk300 buses: hn = not clk300, hp = clk300, each loading 15 flops (about 40 fF)
XHN1 hn divq vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XHP1 hn divq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XHN2 hp hn vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XHP2 hp hn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* clk300 pin driver, one inverter from hn: 2/4 um for ~50 fF of wire and logic
XON clk300 hn vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XOP clk300 hn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* half-word registers on clk300 rising
* the older quad {A0 A1 A2 R3 AE}, held for 8 UI (2 UI hop)
XH0 a0 h0 hp hn vdd vss demux_dff
XH1 a1 h1 hp hn vdd vss demux_dff
XH2 a2 h2 hp hn vdd vss demux_dff
XH3 r3 h3 hp hn vdd vss demux_dff
XHE ae he hp hn vdd vss demux_dff

* output registers on clk300 falling (cp = hn)
* q0..q3 and qe0 take the older quad from H (4 UI hop), q4..q7 and qe1 the newer one (2 UI hop).
* q0 is phase 0 (the word's earliest bit) and q7 phase 3 of the next quad (the latest). qe0 is e0
* of q0's bit and qe1 of q4's. Launching on the falling edge gives the logic's rising-edge capture
* half a 300 MHz period (1.67 ns) of margin each side. Which two quads pair into a word is set by
* the divider's state at start-up, and the logic's checker is self-synchronising.
XQ0 h0 q0 hn hp vdd vss demux_dff
XQ1 h1 q1 hn hp vdd vss demux_dff
XQ2 h2 q2 hn hp vdd vss demux_dff
XQ3 h3 q3 hn hp vdd vss demux_dff
XQE0 he qe0 hn hp vdd vss demux_dff
XQ4 a0 q4 hn hp vdd vss demux_dff
XQ5 a1 q5 hn hp vdd vss demux_dff
XQ6 a2 q6 hn hp vdd vss demux_dff
XQ7 r3 q7 hn hp vdd vss demux_dff
XQE1 ae qe1 hn hp vdd vss demux_dff
.ends demux

* measured
* Scratch benches: four clk_buf with 115 fF each, ideal PRBS7 d_k and e0, 136 bits, d_k arriving
* at t_k + 600 ps and again changing at t_k + 0 (exactly t_k + 4 UI of the previous bit). 0 errors
* at all five corners, 140-150 bits compared each. A margin is the slack at the flop's d pin less
* the flop's own setup or hold time at that corner, taken at 10 % clock-to-q push-out (setup / hold
* tt 128 / -82 ps, ss 184 / -113 ps, ff 91 / -55 ps).
*   corner    least setup margin (ps)        least hold margin (ps)   I(vdd)
*   tt        A2 200, R2 224, R0 230         DIV 226, A0 577, R3 771    0.264 mA
*   ss_hot    A2 107, R2 214, R0 223         DIV 315, A0 641, R3 746    0.246 mA
*   ss_cold   A2 109, R2 211, R0 219         DIV 306, A0 636, R3 753    0.246 mA
*   ff_cold   R2 231, R0 236, A2 263         DIV 161, A0 530, R3 781    0.286 mA
*   ff_hot    R2 229, R0 234, A2 251         DIV 172, A0 536, R3 774    0.295 mA
* clk300 falls 310 ps (tt), 420-435 ps (ss) and 226-246 ps (ff) after the ck3 pin rises. At the
* clk300 pin the logic sees q settle >= 1486 ps before and change >= 1715 ps after its rising edge.
