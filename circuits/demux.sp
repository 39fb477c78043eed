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
* statically and a 0 only dynamically, refreshed every half ck3 period (833 ps). The lane at ff_hot
* makes no error (sign-off run of df6d10f, runs/signoff/anirx). With the clocks stopped low (stopn
* low) the slave's keeper is preset, so the operating point has a single solution, s = 1, and the
* divider needs neither a reset nor an .ic. The start phase is the same at every corner (ck3 low
* at t = 0, so clk300 starts high and falls at the first ck3 rising edge).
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
* Without it a 0 on s would rest on about 1 pA of leakage at ss_cold, and the lane's operating point
* does not converge on that. It sits on kq1 rather than s, so s carries no extra load while the
* slave is open (clk300 edges move under 1 ps, runs/rshunt.txt).
XPR kq1 stopn vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* output inverter: the clk300 buses' first inverter and the feedback inverter
XNO q sb vss vss sg13_lv_nmos w=1.0u l=0.13u
XPO q sb vdd vdd sg13_lv_pmos w=2.0u l=0.13u
.ends demux_div

* demux_ckin
* One per ck pin, the same for all four phases: each pin drives one input inverter whatever number
* of flops its phase clocks, so the four phases see equal loads. ckn = not ck and ckp = ck are the
* phase's local buses.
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
* identical input buffers, for equal pin capacitance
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
* launches the data it times, so no capture races its own edge.
XDIV divd divq c3p c3n stopn vdd vss demux_div
XDF divd divq vss vss sg13_lv_nmos w=0.5u l=0.13u
XDFP divd divq vdd vdd sg13_lv_pmos w=1.0u l=0.13u
* clocks stopped: stopn = NAND of the four ckn
* It is low only while all four phases are low. While they run one phase is always mid-pulse, so
* stopn stays within 30 mV of vdd (runs/rshunt.txt). Minimum devices on the ckn buses.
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
