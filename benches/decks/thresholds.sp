* anirx model step thresholds: every slicer's in-lane threshold, on an idle line
.include corner.inc
.include thresholds.inc

* supplies and bias
Vdd vdd 0 DC {vdd}
Iref vdd iref DC 50u
Vddb vddb 0 DC {vdd}

* idle transmitter at the far end of a matched line, front end at the boost code
Vtx txe 0 DC 0.6
Rtxp txe rx_p 50
Rtxn txe rx_n 50
Xbd rx_p rx_n pad_p pad_n 0 bench_board
Vb0 boost0 0 DC {vdd*b0}
Vb1 boost1 0 DC {vdd*b1}
Vb2 boost2 0 DC {vdd*b2}
Vcal cal_short 0 DC 0
Xfront pad_p pad_n iref boost0 boost1 boost2 cal_short sbus_p sbus_n iunit vdd 0 lane_front

* four phases
Xck ck0 ck1 ck2 ck3 vddb 0 bench_clocks first={first}
Xcb0 ck0 ckb0 vdd 0 clk_buf
Xcb1 ck1 ckb1 vdd 0 clk_buf
Xcb2 ck2 ckb2 vdd 0 clk_buf
Xcb3 ck3 ckb3 vdd 0 clk_buf
Cl0 ckb0 0 {cload_measured}
Cl1 ckb1 0 {cload_context}
Cl2 ckb2 0 {cload_measured}
Cl3 ckb3 0 {cload_context}

* measured phases 0 and 2
* Each phase's StrongARMs share one input: the bus plus the servo's offset off0 or off2 (include),
* as they share the bus in the lane. Both slicer pairs hold one +h1 and one -h1 code for the whole
* deck, each threshold pair at its code's DC value (include).
Eo0p in0_p sbus_p off0 0 0.5
Eo0n in0_n sbus_n off0 0 -0.5
Eo2p in2_p sbus_p off2 0 0.5
Eo2n in2_n sbus_n off2 0 -0.5
Xp0 in0_p in0_n ckb0 0 0 0 d0 vdd 0 slicer_pair_static apc={pp0} anc={pn0} apm={mp0} anm={mn0}
Xp2 in2_p in2_n ckb2 0 0 0 d2 vdd 0 slicer_pair_static apc={pp2} anc={pn2} apm={mp2} anm={mn2}
Cd0 d0 0 20f
Cd2 d2 0 20f

* phase 0's error slicer
* Its DAC as its Thevenin equivalent: the segment's DC output (te0s_p, te0s_n, include) behind the
* DAC's 10 kohm and its three MIMs. Between two codes, while the StrongARM is in reset, the pair's
* difference is moved by the code's step (dte0) from where it was (he0, which tracks it until
* then), and its common mode is left as it is: the MIMs alone would take 10 ns a time constant
* (jam0, trk0: include).
xrte0p te0s_p te0_p 0 rppd w=1u l={(10000-rppd_ohm_heads)/rppd_ohm_um*1e-6}
xrte0n te0s_n te0_n 0 rppd w=1u l={(10000-rppd_ohm_heads)/rppd_ohm_um*1e-6}
xcte0p te0_p 0     cap_cmim w=15u l=15u
xcte0n te0_n 0     cap_cmim w=15u l=15u
xcte0d te0_p te0_n cap_cmim w=15u l=15u
Bhte0 he0 0 I = v(trk0)*(v(he0) - v(te0_p) + v(te0_n))
Che0 he0 0 1p
Rhe0 he0 0 1e9
Bjte0 te0_p te0_n I = v(jam0)*(v(te0_p) - v(te0_n) - v(he0) - v(dte0))
Xse0 in0_p in0_n ckb0 oe0_p oe0_n te0_p te0_n vdd 0 strongarm
Xle0 oe0_p oe0_n e0 e0_n vdd 0 sr_latch

* the error slicer's dummies on phases 1 to 3, as lane_core holds them
* One threshold pair for all three: the error DAC's divider at code 0 without its sinks (10 kohm
* Thevenin at 0.6875 vdd) and its three MIMs. Phase 2's dummy, with its SR latch, shares phase 2's
* input; the dummies of phases 1 and 3 are the third StrongARM of each context phase (below).
xdr1p vdd    dthr_p 0 rppd w=1u l={(10000/0.6875-rppd_ohm_heads)/rppd_ohm_um*1e-6}
xdr2p dthr_p 0      0 rppd w=1u l={(10000/0.3125-rppd_ohm_heads)/rppd_ohm_um*1e-6}
xdr1n vdd    dthr_n 0 rppd w=1u l={(10000/0.6875-rppd_ohm_heads)/rppd_ohm_um*1e-6}
xdr2n dthr_n 0      0 rppd w=1u l={(10000/0.3125-rppd_ohm_heads)/rppd_ohm_um*1e-6}
xdcp dthr_p 0      cap_cmim w=15u l=15u
xdcn dthr_n 0      cap_cmim w=15u l=15u
xdcd dthr_p dthr_n cap_cmim w=15u l=15u
Xdsa2 in2_p in2_n ckb2 do2_p do2_n dthr_p dthr_n vdd 0 strongarm
Xdsl2 do2_p do2_n dq2 dq2_n vdd 0 sr_latch

* context phases 1 and 3
* Three StrongARMs each at the bus plus ctx1 or ctx3 (+-150 mV, include), so that they decide the
* previous bit that each measured slicer is used after: the slicer pair's two at code 0, and the
* error slicer's dummy.
Ec1p in1_p sbus_p ctx1 0 0.5
Ec1n in1_n sbus_n ctx1 0 -0.5
Ec3p in3_p sbus_p ctx3 0 0.5
Ec3n in3_n sbus_n ctx3 0 -0.5
Xt10 t10_p t10_n vdd 0 bench_thr
Xt11 t11_p t11_n vdd 0 bench_thr
Xt30 t30_p t30_n vdd 0 bench_thr
Xt31 t31_p t31_n vdd 0 bench_thr
Xs10 in1_p in1_n ckb1 o10_p o10_n t10_p t10_n vdd 0 strongarm
Xs11 in1_p in1_n ckb1 o11_p o11_n t11_p t11_n vdd 0 strongarm
Xs12 in1_p in1_n ckb1 o12_p o12_n dthr_p dthr_n vdd 0 strongarm
Xs30 in3_p in3_n ckb3 o30_p o30_n t30_p t30_n vdd 0 strongarm
Xs31 in3_p in3_n ckb3 o31_p o31_n t31_p t31_n vdd 0 strongarm
Xs32 in3_p in3_n ckb3 o32_p o32_n dthr_p dthr_n vdd 0 strongarm

* Newton's direct attempt at the operating point never converges here, so the op starts with gmin
* stepping. The dummy's latch starts at a zero: with its StrongARM in reset and its threshold pair
* at code 0 the deck is symmetric about it, and at ss_cold gmin stepping stalled between its states.
.option noopiter
.ic v(sbus_p)={bus_ic} v(sbus_n)={bus_ic} v(xfront.xbus.vb)={bus_rest} v(dq2)=0 v(dq2_n)={vdd}
.tran 1p {t_stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints
wrdata thresholds.txt v(sbus_p) v(sbus_n) v(off0) v(off2) v(xp0.qpb) v(xp0.qmb) v(e0_n) v(xp2.qpb) v(xp2.qmb) v(dq2_n)
+ v(te0_p) v(te0_n)
.endc
.end
