* strongarm: NMOS-input StrongARM comparator with a threshold pair, anirx slicer.
* Ports: in_p in_n ck out_p out_n thr_p thr_n vdd vss
*   ck high: evaluate; ck low: out_p, out_n and both integrating nodes precharged to vdd.
*   Decision one ((in_p - in_n) > (thr_p - thr_n)) pulls out_p low (outputs active-low, L3).
* Threshold: a second input pair (mth_*), the same size as the main pair and on the same tail node,
*   driven by thr_p/thr_n near the bus common mode (0.6875 x vdd, slicer_dac) and crossed over.
*   Side p integrates I(in_p) + I(thr_n), side n I(in_n) + I(thr_p): the two sides see the same
*   set of gate voltages when (in_p - in_n) = (thr_p - thr_n), so the decision flips there whatever
*   the devices' transconductance, corner or threshold size (F1). Only the DAC sets linearity.
* Input common mode 0.7 x vdd (0.80 V at ss, 1.14 V): NMOS inputs with ~0.3 V overdrive (F7).
.subckt strongarm in_p in_n ck out_p out_n thr_p thr_n vdd vss
* tail: wide so the common source node falls fast and the pairs start integrating within ~20 ps
xmt   cs   ck    vss  vss  sg13_lv_nmos w=8u   l=0.13u ng=4
* main input pair: 12u/0.2u (2.4 um^2, sigma(Vt) 2.5 mV per device from the kit's 3.9 mV.um); wide
* for gm/Id, so more differential charge is integrated before the latch pairs take over and their
* mismatch is divided down (with 6u inputs and 2u latch pairs the raw offset sigma was 13.5 mV,
* 15 samples, the latch pairs dominating); L = 0.2u for matching and less kickback per area
xmi_p di_p in_p  cs   vss  sg13_lv_nmos w=12u  l=0.2u  ng=6
xmi_n di_n in_n  cs   vss  sg13_lv_nmos w=12u  l=0.2u  ng=6
* threshold pair: identical to the main pair (the symmetry above needs equal devices), crossed
xmth_p di_n thr_p cs  vss  sg13_lv_nmos w=12u  l=0.2u  ng=6
xmth_n di_p thr_n cs  vss  sg13_lv_nmos w=12u  l=0.2u  ng=6
* NMOS latch pair: sources on the integrating nodes; 4u for matching (7.6 -> 5.4 mV sigma(Vt)) and gm
xmln_p out_p out_n di_p vss sg13_lv_nmos w=4u  l=0.13u ng=4
xmln_n out_n out_p di_n vss sg13_lv_nmos w=4u  l=0.13u ng=4
* PMOS latch pair: holds the losing output at vdd, completes regeneration to rail; 4u for matching
xmlp_p out_p out_n vdd vdd  sg13_lv_pmos w=4u  l=0.13u ng=4
xmlp_n out_n out_p vdd vdd  sg13_lv_pmos w=4u  l=0.13u ng=4
* precharge switches (ck low): outputs and integrating nodes to vdd, reset well inside 2 UI
xmpo_p out_p ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpo_n out_n ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpd_p di_p  ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpd_n di_n  ck vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends strongarm
