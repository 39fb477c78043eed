* lane_core: slicer bus to the demux outputs, with the clock buffers and every slicer
.include rppd_fit.inc
.subckt lane_core sbus_p sbus_n ck0 ck1 ck2 ck3 frc_en frc_sel cp0_0 cp0_1 cp0_2 cp0_3 cp0_4
+ cp0_5 cp0_6 cm0_0 cm0_1 cm0_2 cm0_3 cm0_4 cm0_5 cm0_6 cp1_0 cp1_1 cp1_2 cp1_3 cp1_4 cp1_5
+ cp1_6 cm1_0 cm1_1 cm1_2 cm1_3 cm1_4 cm1_5 cm1_6 cp2_0 cp2_1 cp2_2 cp2_3 cp2_4 cp2_5 cp2_6
+ cm2_0 cm2_1 cm2_2 cm2_3 cm2_4 cm2_5 cm2_6 cp3_0 cp3_1 cp3_2 cp3_3 cp3_4 cp3_5 cp3_6 cm3_0
+ cm3_1 cm3_2 cm3_3 cm3_4 cm3_5 cm3_6 ce0 ce1 ce2 ce3 ce4 ce5 ce6 q0 q1 q2 q3 q4 q5 q6 q7 qe0
+ qe1 clk300 iunit vdd vss

* clock buffers
* Phase k rises k UI after phase 0. Every phase drives the same load, so the four clk_buf delays
* match: its slicer pair, one error-slicer copy (the real one on phase 0, dummies on 1 to 3), one
* demux clock pin and its spine. The wire loads in this file are the estimates of the anirx
* architecture, section 2.
xcb0 ck0 ckb0 vdd vss clk_buf
xcb1 ck1 ckb1 vdd vss clk_buf
xcb2 ck2 ckb2 vdd vss clk_buf
xcb3 ck3 ckb3 vdd vss clk_buf
* clock spine wire estimates
Cw_ck0 ckb0 vss 50f
Cw_ck1 ckb1 vss 50f
Cw_ck2 ckb2 vss 50f
Cw_ck3 ckb3 vss 50f

* loop-unrolled DFE
* Phase k selects with the latched decision of phase k-1 (phase 0 with phase 3's, one UI earlier).
* d_k is transparent while ckb_k is high and held while it is low, so a later decision cannot ripple
* into a bit before it is retimed. cpK_* is the +h1 slicer's code of phase K and cmK_* the -h1
* slicer's, 7-bit two's complement with bit 6 the sign.
xsp0 sbus_p sbus_n ckb0 d3 frc_en frc_sel cp0_0 cp0_1 cp0_2 cp0_3 cp0_4 cp0_5 cp0_6 cm0_0 cm0_1
+ cm0_2 cm0_3 cm0_4 cm0_5 cm0_6 d0 iunit vdd vss slicer_pair
xsp1 sbus_p sbus_n ckb1 d0 frc_en frc_sel cp1_0 cp1_1 cp1_2 cp1_3 cp1_4 cp1_5 cp1_6 cm1_0 cm1_1
+ cm1_2 cm1_3 cm1_4 cm1_5 cm1_6 d1 iunit vdd vss slicer_pair
xsp2 sbus_p sbus_n ckb2 d1 frc_en frc_sel cp2_0 cp2_1 cp2_2 cp2_3 cp2_4 cp2_5 cp2_6 cm2_0 cm2_1
+ cm2_2 cm2_3 cm2_4 cm2_5 cm2_6 d2 iunit vdd vss slicer_pair
xsp3 sbus_p sbus_n ckb3 d2 frc_en frc_sel cp3_0 cp3_1 cp3_2 cp3_3 cp3_4 cp3_5 cp3_6 cm3_0 cm3_1
+ cm3_2 cm3_3 cm3_4 cm3_5 cm3_6 d3 iunit vdd vss slicer_pair
* d_k routes to the next phase's select and the demux
Cw_d0 d0 vss 20f
Cw_d1 d1 vss 20f
Cw_d2 d2 vss 20f
Cw_d3 d3 vss 20f

* error slicer and dummies
* Phases 1 to 3 carry dummies of the error slicer's clock and bus load, the same StrongARM and SR
* latch with unused outputs, so the four phases load the clocks and the bus alike. Their shared
* threshold pair is the error slicer's DAC at code 0 without its sinks: the same 10 kohm Thevenin
* at 0.6875 vdd and the same three MIMs. A DAC puts no load on the clock, so the dummies do without
* its 56 static transistors, which would only add to the lane deck's time.
xes sbus_p sbus_n ckb0 ce0 ce1 ce2 ce3 ce4 ce5 ce6 e0 iunit vdd vss err_slicer
* dividers, 14.5 k and 32 k, from the rppd fit
xdr1p vdd    dthr_p vss rppd w=1u l={(10000/0.6875-rppd_ohm_heads)/rppd_ohm_um*1e-6}
xdr2p dthr_p vss    vss rppd w=1u l={(10000/0.3125-rppd_ohm_heads)/rppd_ohm_um*1e-6}
xdr1n vdd    dthr_n vss rppd w=1u l={(10000/0.6875-rppd_ohm_heads)/rppd_ohm_um*1e-6}
xdr2n dthr_n vss    vss rppd w=1u l={(10000/0.3125-rppd_ohm_heads)/rppd_ohm_um*1e-6}
* kickback decoupling, 15u x 15u as in slicer_dac
xdcp dthr_p vss    cap_cmim w=15u l=15u
xdcn dthr_n vss    cap_cmim w=15u l=15u
xdcd dthr_p dthr_n cap_cmim w=15u l=15u
xdsa1 sbus_p sbus_n ckb1 do1_p do1_n dthr_p dthr_n vdd vss strongarm
xdsl1 do1_p do1_n dq1 dq1_n vdd vss sr_latch
xdsa2 sbus_p sbus_n ckb2 do2_p do2_n dthr_p dthr_n vdd vss strongarm
xdsl2 do2_p do2_n dq2 dq2_n vdd vss sr_latch
xdsa3 sbus_p sbus_n ckb3 do3_p do3_n dthr_p dthr_n vdd vss strongarm
xdsl3 do3_p do3_n dq3 dq3_n vdd vss sr_latch

* retime, align and demux
xdmx ckb0 ckb1 ckb2 ckb3 d0 d1 d2 d3 e0 q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clk300 vdd vss demux
.ends lane_core
