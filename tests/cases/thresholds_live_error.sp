* anirx model step thresholds before design review T1 (commit caf568f): phase 2 holds a live error StrongARM at L01, where the lane holds a code-0 dummy. A test input: tests/test_thresholds_context.py must find its phase-2 context unlike lane_core's.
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
Xck0 ck0 vddb 0 bench_clock first={first}
Xck1 ck1 vddb 0 bench_clock first={first + 1/2.4e9}
Xck2 ck2 vddb 0 bench_clock first={first + 2/2.4e9}
Xck3 ck3 vddb 0 bench_clock first={first + 3/2.4e9}
Xcb0 ck0 ckb0 vdd 0 clk_buf
Xcb1 ck1 ckb1 vdd 0 clk_buf
Xcb2 ck2 ckb2 vdd 0 clk_buf
Xcb3 ck3 ckb3 vdd 0 clk_buf
Cl0 ckb0 0 {cload_measured}
Cl1 ckb1 0 {cload_context}
Cl2 ckb2 0 {cload_measured}
Cl3 ckb3 0 {cload_context}

* measured phases 0 and 2
* Each phase's slicer pair and error slicer, a StrongARM with its SR latch, share one input: the
* bus plus the servo's offset off0 or off2 (include). Every threshold pair sits at its code's DC
* value (include).
Eo0p in0_p sbus_p off0 0 0.5
Eo0n in0_n sbus_n off0 0 -0.5
Eo2p in2_p sbus_p off2 0 0.5
Eo2n in2_n sbus_n off2 0 -0.5
Xp0 in0_p in0_n ckb0 0 0 0 d0 vdd 0 slicer_pair_static apc={pp0} anc={pn0} apm={mp0} anm={mn0}
Xp2 in2_p in2_n ckb2 0 0 0 d2 vdd 0 slicer_pair_static apc={pp2} anc={pn2} apm={mp2} anm={mn2}
Cd0 d0 0 20f
Cd2 d2 0 20f
Xte0 te0_p te0_n vdd 0 bench_thr ap={ep0} an={en0} rth=10000
Xte2 te2_p te2_n vdd 0 bench_thr ap={ep2} an={en2} rth=10000
Xse0 in0_p in0_n ckb0 oe0_p oe0_n te0_p te0_n vdd 0 strongarm
Xse2 in2_p in2_n ckb2 oe2_p oe2_n te2_p te2_n vdd 0 strongarm
Xle0 oe0_p oe0_n e0 e0_n vdd 0 sr_latch
Xle2 oe2_p oe2_n e2 e2_n vdd 0 sr_latch

* context phases 1 and 3
* Three StrongARMs each at the bus plus ctx1 or ctx3 (+-150 mV, include), so that they decide the
* previous bit that each measured slicer is used after.
Ec1p in1_p sbus_p ctx1 0 0.5
Ec1n in1_n sbus_n ctx1 0 -0.5
Ec3p in3_p sbus_p ctx3 0 0.5
Ec3n in3_n sbus_n ctx3 0 -0.5
Xt10 t10_p t10_n vdd 0 bench_thr
Xt11 t11_p t11_n vdd 0 bench_thr
Xt12 t12_p t12_n vdd 0 bench_thr
Xt30 t30_p t30_n vdd 0 bench_thr
Xt31 t31_p t31_n vdd 0 bench_thr
Xt32 t32_p t32_n vdd 0 bench_thr
Xs10 in1_p in1_n ckb1 o10_p o10_n t10_p t10_n vdd 0 strongarm
Xs11 in1_p in1_n ckb1 o11_p o11_n t11_p t11_n vdd 0 strongarm
Xs12 in1_p in1_n ckb1 o12_p o12_n t12_p t12_n vdd 0 strongarm
Xs30 in3_p in3_n ckb3 o30_p o30_n t30_p t30_n vdd 0 strongarm
Xs31 in3_p in3_n ckb3 o31_p o31_n t31_p t31_n vdd 0 strongarm
Xs32 in3_p in3_n ckb3 o32_p o32_n t32_p t32_n vdd 0 strongarm

* Newton's direct attempt at the operating point never converges here, so the op starts with gmin
* stepping.
.option noopiter
.ic v(sbus_p)={bus_ic} v(sbus_n)={bus_ic} v(xfront.xbus.vb)={bus_rest}
.tran 1p {t_stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints
wrdata thresholds.txt v(sbus_p) v(sbus_n) v(off0) v(off2) v(xp0.qpb) v(xp0.qmb) v(e0_n) v(xp2.qpb) v(xp2.qmb) v(e2_n)
.endc
.end
