* lane_bias: the lane's bias: CTLE tail references and the slicer DACs' unit current.
* Ports: iref ib1 ib2 iunit vdd vss
*   iref : the 50 uA reference flows in (ideal in benches), into its own NMOS diode.
*   ib1, ib2: each sources 50 uA (PMOS mirror output) into a ctle_stage's ibias pin.
*   iunit: the gate of every slicer_dac's unit sinks (NMOS 0.5u/4u). It is a bias voltage set by a
*     diode of 64 such units carrying Iref_u = (vdd/4)/R_ref, so each unit sinks
*     Iu = vdd/(4 x 64 x R_ref) = 0.291 uA at tt (1.2 V, R_ref 16.1 kohm). With the DAC's rppd
*     Thevenin Rth = k x 5 kohm, the DAC's DC step is 2 Rth Iu = 2.91 mV x k x vdd/1.2 at every
*     corner: a ratio of rppd resistors times a fraction of vdd (F1). The StrongARM's kickback on
*     the thr nodes adds ~3 % of gain, so the step at the slicer input is ~3.0 mV at tt (R_ref was
*     15.6 k in the first cut: 3.09 mV at tt, 3.30 mV at ff_hot, at the edge of +-10 %).
*     Nine DACs share iunit (no current is drawn from it).
* The V-to-I converter: a PMOS-input OTA forces vr = vref = vdd/4 (rhigh divider of four equal
*   segments) across R_ref through PMOS mvi; mvi2 copies the current into the iunit diode.
* Supply at tt: 50 (iref diode, from the bench) + 50 (mirror) + 100 (ib1, ib2) + 12.5 (OTA)
*   + 12.5 (stage 2) + 2 x 18.6 (V-to-I) + 6.8 (divider) = about 0.27 mA.
.subckt lane_bias iref ib1 ib2 iunit vdd vss
* --- reference mirror: long L for accurate 1:1 copies to the CTLE stages
xmnr  iref iref vss vss sg13_lv_nmos w=2u l=1u m=4
xmnm  pb   iref vss vss sg13_lv_nmos w=2u l=1u m=4
* PMOS diode (four units of 12.5 uA), outputs of four units each
xmpd  pb   pb   vdd vdd sg13_lv_pmos w=4u l=1u m=4
xmp1  ib1  pb   vdd vdd sg13_lv_pmos w=4u l=1u m=4
xmp2  ib2  pb   vdd vdd sg13_lv_pmos w=4u l=1u m=4
* OTA tail: one unit, 12.5 uA
xmpt  ot   pb   vdd vdd sg13_lv_pmos w=4u l=1u m=1
* --- vref = vdd/4: four equal rhigh segments (about 44 k each, 6.8 uA); the ratio is exact
xrd1  vdd  nd1  vss rhigh w=1u l=30u
xrd2  nd1  nd2  vss rhigh w=1u l=30u
xrd3  nd2  vref vss rhigh w=1u l=30u
xrd4  vref vss  vss rhigh w=1u l=30u
* --- two-stage OTA. Stage 1: PMOS pair at a 0.3 V input common mode (weak inversion, 8u/1u),
* NMOS mirror load; stage 2: NMOS common source (the load's current density, so o1 sits at the
* diode's voltage and the stage adds no systematic offset) with a PMOS unit load, driving vg.
* Polarity: o1 up -> vg down -> more current in mvi -> vr up, so vr goes to the output-side
* (inverting) input. A first cut with a single 5T stage had a loop gain of ~15 at ff (vg pushed
* the pair out of saturation): vr 2-5 % off vref. Here the DC loop gain is ~ 5000.
xmoa  oa   vref ot  vdd sg13_lv_pmos w=8u l=1u
xmob  o1   vr   ot  vdd sg13_lv_pmos w=8u l=1u
xmla  oa   oa   vss vss sg13_lv_nmos w=4u l=2u
xmlb  o1   oa   vss vss sg13_lv_nmos w=4u l=2u
xmcs  vg   o1   vss vss sg13_lv_nmos w=8u l=2u
xmpl  vg   pb   vdd vdd sg13_lv_pmos w=4u l=1u m=1
* Miller compensation o1-vg: 18u x 18u MIM, about 0.5 pF; unity gain ~ 70 MHz, the vg and vr
* poles are above 300 MHz
xcc   vg   o1   cap_cmim w=18u l=18u
* --- V-to-I: mvi drives R_ref; mvi2 (equal device and equal Vsd within ~0.1 V) copies it
xmvi  vr   vg   vdd vdd sg13_lv_pmos w=1u l=1u m=2
xmvi2 iunit vg  vdd vdd sg13_lv_pmos w=1u l=1u m=2
* R_ref = 16.1 kohm: rppd w = 1u, R = 256.9 ohm/um x l + 70.2 ohm (as slicer_dac.sp computes its
* dividers, so Rth / R_ref is a ratio of lengths of one material)
xrref vr   vss  vss rppd w=1u l={(16100-70.2)/256.9*1e-6}
* iunit diode: 64 DAC units (0.5u/4u) in parallel, 18.6 uA at tt
xmnu  iunit iunit vss vss sg13_lv_nmos w=0.5u l=4u m=64
* iunit filter: 20u x 20u MIM (about 600 fF) against coupling onto the shared gate line
xcu   iunit vss cap_cmim w=20u l=20u
.ends lane_bias
