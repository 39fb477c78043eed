* lane_bias: CTLE bias currents and the slicer DACs' unit current
.include rppd_fit.inc
.subckt lane_bias iref ib1 ib2 iunit vdd vss
* reference mirror
* The 50 uA reference flows into iref and its own diode. Long L for accurate 1:1 copies.
xmnr  iref iref vss vss sg13_lv_nmos w=2u l=1u m=4
xmnm  pb   iref vss vss sg13_lv_nmos w=2u l=1u m=4
* PMOS diode of four 12.5 uA units
* ib1 and ib2 each source 50 uA (four units) into a ctle_stage's ibias pin.
xmpd  pb   pb   vdd vdd sg13_lv_pmos w=4u l=1u m=4
xmp1  ib1  pb   vdd vdd sg13_lv_pmos w=4u l=1u m=4
xmp2  ib2  pb   vdd vdd sg13_lv_pmos w=4u l=1u m=4
* OTA tail, one unit (12.5 uA)
xmpt  ot   pb   vdd vdd sg13_lv_pmos w=4u l=1u m=1

* vref = vdd/4
* four equal rhigh segments (about 44 k each, 6.8 uA), so the ratio is exact
xrd1  vdd  nd1  vss rhigh w=1u l=30u
xrd2  nd1  nd2  vss rhigh w=1u l=30u
xrd3  nd2  vref vss rhigh w=1u l=30u
xrd4  vref vss  vss rhigh w=1u l=30u

* two-stage OTA
* Stage 1 is a PMOS pair at a 0.3 V input common mode (weak inversion, 8u/1u) on an NMOS mirror.
* Stage 2 is an NMOS common source at the load's current density, so o1 sits at the diode's
* voltage and the stage adds no systematic offset, with a PMOS unit load driving vg. o1 up takes
* vg down and raises the current in mvi and vr, so vr goes to the inverting (output-side) input.
* Two stages keep the loop gain high at ff, where vg swings far enough to push a single stage's
* pair out of saturation.
xmoa  oa   vref ot  vdd sg13_lv_pmos w=8u l=1u
xmob  o1   vr   ot  vdd sg13_lv_pmos w=8u l=1u
xmla  oa   oa   vss vss sg13_lv_nmos w=4u l=2u
xmlb  o1   oa   vss vss sg13_lv_nmos w=4u l=2u
xmcs  vg   o1   vss vss sg13_lv_nmos w=8u l=2u
xmpl  vg   pb   vdd vdd sg13_lv_pmos w=4u l=1u m=1
* Miller compensation, 18u x 18u MIM (about 0.5 pF), for a unity gain well under the vg and vr poles
xcc   vg   o1   cap_cmim w=18u l=18u

* V-to-I
* mvi forces vr = vref across R_ref, and mvi2 (equal device, equal Vsd within ~0.1 V) copies the
* current into the iunit diode.
xmvi  vr   vg   vdd vdd sg13_lv_pmos w=1u l=1u m=2
xmvi2 iunit vg  vdd vdd sg13_lv_pmos w=1u l=1u m=2
* R_ref = 16.1 kohm, its length from the rppd fit (rppd_fit.inc) as slicer_dac's dividers, so
* Rth / R_ref is a ratio of lengths of one material. It is 16.1 k rather than the 15.6 k that a 3 mV
* DC step needs, because the StrongARM's kickback adds about 3 % of gain and the step's spread over
* the corners must sit inside +-10 %.
xrref vr   vss  vss rppd w=1u l={(16100-rppd_ohm_heads)/rppd_ohm_um*1e-6}
* iunit diode
* 64 DAC units (0.5u/4u) carry (vdd/4) / R_ref, 18.6 uA at tt, so each DAC unit sinks
* Iu = vdd / (4 x 64 x R_ref) = 0.291 uA at tt (1.2 V). With the DAC's Thevenin Rth = k x 5 kohm
* the DC step is 2 Rth Iu = 2.91 mV x k x vdd/1.2 at every corner, a ratio of rppd resistors times
* a fraction of vdd, so the step holds over the corners. The StrongARM's kickback on the thr nodes
* adds ~3 % of gain, so the step at the slicer input is ~3.0 mV at tt (runs/model_steps_tt.txt).
* Nine DACs share iunit and draw no current from it.
xmnu  iunit iunit vss vss sg13_lv_nmos w=0.5u l=4u m=64
* iunit filter: 20u x 20u MIM (about 600 fF) against coupling onto the shared gate line
xcu   iunit vss cap_cmim w=20u l=20u
.ends lane_bias

* supply
* At tt: 50 (iref diode, from the bench) + 50 (mirror) + 100 (ib1, ib2) + 12.5 (OTA) + 12.5
* (stage 2) + 2 x 18.6 (V-to-I) + 6.8 (divider) uA, about 0.27 mA.
