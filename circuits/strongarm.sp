* strongarm: NMOS-input StrongARM comparator with a threshold pair
.subckt strongarm in_p in_n ck out_p out_n thr_p thr_n vdd vss
* ck high evaluates, and ck low precharges both outputs and both integrating nodes to vdd. A one,
* (in_p - in_n) > (thr_p - thr_n), pulls out_p low (active-low outputs, held by sr_latch through
* reset). The input common mode is 0.7 x vdd (0.80 V at ss, 1.14 V), where the NMOS inputs have
* ~0.3 V of overdrive.

* tail: wide, so the common source falls fast and the pairs integrate within ~20 ps
xmt   cs   ck    vss  vss  sg13_lv_nmos w=8u   l=0.13u ng=4
* main input pair
* 12u/0.2u (2.4 um^2, sigma(Vt) 2.5 mV per device from the kit's 3.9 mV.um). Wide for gm/Id, so
* more differential charge is integrated before the latch pairs take over and their mismatch is
* divided down. L = 0.2u for matching and less kickback per area.
xmi_p di_p in_p  cs   vss  sg13_lv_nmos w=12u  l=0.2u  ng=6
xmi_n di_n in_n  cs   vss  sg13_lv_nmos w=12u  l=0.2u  ng=6
* threshold pair
* Equal to the main pair, on the same tail node and crossed over, driven by thr_p/thr_n near the
* bus common mode (0.6875 x vdd, slicer_dac). Side p integrates I(in_p) + I(thr_n) and side n
* I(in_n) + I(thr_p), so both sides see the same set of gate voltages when (in_p - in_n) =
* (thr_p - thr_n). The decision flips there whatever the devices' transconductance, corner or
* threshold size, so a DAC step is the same voltage at every corner and only the DAC sets
* linearity. The symmetry needs equal devices.
xmth_p di_n thr_p cs  vss  sg13_lv_nmos w=12u  l=0.2u  ng=6
xmth_n di_p thr_n cs  vss  sg13_lv_nmos w=12u  l=0.2u  ng=6
* NMOS latch pair on the integrating nodes, 4u for gm and matching (sigma(Vt) 5.4 mV, 7.6 mV at 2u)
xmln_p out_p out_n di_p vss sg13_lv_nmos w=4u  l=0.13u ng=4
xmln_n out_n out_p di_n vss sg13_lv_nmos w=4u  l=0.13u ng=4
* PMOS latch pair: holds the losing output at vdd and completes regeneration, 4u for matching
xmlp_p out_p out_n vdd vdd  sg13_lv_pmos w=4u  l=0.13u ng=4
xmlp_n out_n out_p vdd vdd  sg13_lv_pmos w=4u  l=0.13u ng=4
* precharge, ck low: outputs and integrating nodes to vdd, reset well inside 2 UI
xmpo_p out_p ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpo_n out_n ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpd_p di_p  ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpd_n di_n  ck vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends strongarm
