* slicer_dac: 7-bit two's-complement threshold DAC for one StrongARM's threshold pair
.include rppd_fit.inc
.subckt slicer_dac c0 c1 c2 c3 c4 c5 c6 thr_p thr_n iunit vdd vss k=1
* Code K = -64 c6 + sum(ci 2^i, i < 6) sets thr_p - thr_n = K x step, and the StrongARM's
* threshold pair makes that the slicer's threshold. The step at the slicer input is
* 3 mV x k x (vdd/1.2): k = 1 for the DFE slicers (3 mV, -192..+189 mV), k = 2 for the error slicer
* (6 mV, -384..+378 mV). The DAC's own DC step is about 3 % less (2.92 against 3.01 mV at tt, model
* bench, runs/model_steps_tt.txt), and the StrongARM's kickback on the thr nodes supplies the rest.

* dividers
* Each thr node sits on R1 to vdd and R2 to vss, Rth = k x 5 kohm at a = R2/(R1+R2) =
* 0.6875 + 0.0776 k of vdd.
* 128 unit sinks of Iu = (vdd/4) / (64 R_ref), 0.291 uA at tt from lane_bias, are steered with
* u = K + 64 units from thr_n and 128 - u from thr_p (one of them a fixed unit). Then
* thr_p - thr_n = 2 K Iu Rth, and the common mode a vdd - 64 Iu Rth = 0.6875 vdd for every code.
* The step 2 Rth Iu = (vdd/4) x 2 Rth / (64 R_ref) is a ratio of rppd resistors times a fraction
* of vdd, and does not follow the devices' gm, rsh or temperature, so it holds over the corners.
* The lengths come from the rppd fit (rppd_fit.inc), as lane_bias's R_ref does, so Rth / R_ref
* is a ratio of lengths of one material.
.param rth = 'k*5000'
* The common mode 0.6875 vdd lies 15 mV under the bus's rest at 1.2 V, on purpose. Each
* evaluation pulls the bus down by the StrongARMs' gate charge while the threshold nodes hold on
* their MIMs, so a threshold pair at the bus's rest would get more overdrive than the input pair on
* the shared tail and raise the in-lane threshold above the DAC's value. At the bus's level during
* evaluation the two pairs balance.
.param acm = '0.6875 + 0.0776*k'
.param lr1 = '(rth/acm - rppd_ohm_heads)/rppd_ohm_um*1e-6'
.param lr2 = '(rth/(1-acm) - rppd_ohm_heads)/rppd_ohm_um*1e-6'
* load dividers (k = 1: R1 6.41 k, R2 22.7 k; k = 2: R1 11.6 k, R2 71.4 k)
xr1p vdd   thr_p vss rppd w=1u l={lr1}
xr2p thr_p vss   vss rppd w=1u l={lr2}
xr1n vdd   thr_n vss rppd w=1u l={lr1}
xr2n thr_n vss   vss rppd w=1u l={lr2}
* kickback decoupling
* 15u x 15u MIM (about 340 fF) per side to vss, and one across the pair for the differential part
* of the StrongARM's kick. tau = Rth x C is longer than a period, and each cycle's kick is the
* same, so its average is a fixed offset that the trim removes.
xcp thr_p vss   cap_cmim w=15u l=15u
xcn thr_n vss   cap_cmim w=15u l=15u
xcd thr_p thr_n cap_cmim w=15u l=15u

* cascode rail vc
* The steering switches are also the sinks' cascodes. Their gate-high level vc is
* Vgs(switch) + Vgs(sink), both at the unit current density, so every sink's drain (s0..s6, sf)
* sits at V(iunit) as the lane_bias diode's drain does. This matters because a sink in weak
* inversion moves ~3 % per 100 mV of drain. The stack's current is 4 Iu, so vc tracks the sinks at
* every corner: xq (4 units) draws it through the PMOS diode xpb, and xpc copies it into xva
* (4 switch units) over xvb (4 sink units).
xq   pl  iunit vss vss sg13_lv_nmos w=0.5u l=4u m=4
xpb  pl  pl  vdd vdd sg13_lv_pmos w=0.5u l=2u
xpc  vc  pl  vdd vdd sg13_lv_pmos w=0.5u l=2u
xva  vc  vc  va  vss sg13_lv_nmos w=0.3u l=0.13u m=4
xvb  va  va  vss vss sg13_lv_nmos w=0.5u l=4u m=4
* 7u x 7u MIM (about 75 fF) holds vc still under the kick through the switches' overlap
xcvc vc vss cap_cmim w=7u l=7u

* code inverters on vc
* cNb = not cN, cNh = cN, both at 0 / vc levels and with no static current (minimum devices,
* static codes)
xib0 c0b c0  vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnb0 c0b c0  vss vss sg13_lv_nmos w=0.3u l=0.13u
xih0 c0h c0b vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnh0 c0h c0b vss vss sg13_lv_nmos w=0.3u l=0.13u
xib1 c1b c1  vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnb1 c1b c1  vss vss sg13_lv_nmos w=0.3u l=0.13u
xih1 c1h c1b vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnh1 c1h c1b vss vss sg13_lv_nmos w=0.3u l=0.13u
xib2 c2b c2  vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnb2 c2b c2  vss vss sg13_lv_nmos w=0.3u l=0.13u
xih2 c2h c2b vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnh2 c2h c2b vss vss sg13_lv_nmos w=0.3u l=0.13u
xib3 c3b c3  vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnb3 c3b c3  vss vss sg13_lv_nmos w=0.3u l=0.13u
xih3 c3h c3b vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnh3 c3h c3b vss vss sg13_lv_nmos w=0.3u l=0.13u
xib4 c4b c4  vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnb4 c4b c4  vss vss sg13_lv_nmos w=0.3u l=0.13u
xih4 c4h c4b vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnh4 c4h c4b vss vss sg13_lv_nmos w=0.3u l=0.13u
xib5 c5b c5  vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnb5 c5b c5  vss vss sg13_lv_nmos w=0.3u l=0.13u
xih5 c5h c5b vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnh5 c5h c5b vss vss sg13_lv_nmos w=0.3u l=0.13u
xib6 c6b c6  vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnb6 c6b c6  vss vss sg13_lv_nmos w=0.3u l=0.13u
xih6 c6h c6b vc  vdd sg13_lv_pmos w=0.3u l=0.13u
xnh6 c6h c6b vss vss sg13_lv_nmos w=0.3u l=0.13u

* unit sinks
* 0.5u/4u, lane_bias's diode device, m = 2^i. iunit is their gate voltage, set in lane_bias by a
* plain diode of 64 such units. Long L for matching (sigma(Vt) 2.8 mV).
xs0 s0 iunit vss vss sg13_lv_nmos w=0.5u l=4u m=1
xs1 s1 iunit vss vss sg13_lv_nmos w=0.5u l=4u m=2
xs2 s2 iunit vss vss sg13_lv_nmos w=0.5u l=4u m=4
xs3 s3 iunit vss vss sg13_lv_nmos w=0.5u l=4u m=8
xs4 s4 iunit vss vss sg13_lv_nmos w=0.5u l=4u m=16
xs5 s5 iunit vss vss sg13_lv_nmos w=0.5u l=4u m=32
xs6 s6 iunit vss vss sg13_lv_nmos w=0.5u l=4u m=64
xsf sf iunit vss vss sg13_lv_nmos w=0.5u l=4u m=1

* steering switches and cascodes
* 0.3u/0.13u per unit, m = 2^i, for equal current density in every bit. cN = 1 sinks bit N from
* thr_n (raising the threshold), and the sign bit c6 = 1 sinks 64 units from thr_p.
xw0a thr_n c0h s0 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xw0b thr_p c0b s0 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xw1a thr_n c1h s1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xw1b thr_p c1b s1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xw2a thr_n c2h s2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xw2b thr_p c2b s2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xw3a thr_n c3h s3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xw3b thr_p c3b s3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xw4a thr_n c4h s4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xw4b thr_p c4b s4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xw5a thr_n c5h s5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xw5b thr_p c5b s5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xw6a thr_p c6h s6 vss sg13_lv_nmos w=0.3u l=0.13u m=64
xw6b thr_n c6b s6 vss sg13_lv_nmos w=0.3u l=0.13u m=64
* fixed unit, always to thr_p (code 0 sinks 64 units from each side), gate at vc
xwf  thr_p vc sf vss sg13_lv_nmos w=0.3u l=0.13u m=1
.ends slicer_dac

* supply
* At tt 2 x vdd/(R1+R2) + 128 Iu + 8 Iu (vc rail) = 2 x 42 + 38 + 2.4 = 125 uA for k = 1, and
* 70 uA for k = 2.
