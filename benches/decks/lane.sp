* anirx lane: PRBS7 from the bench transmitter through the line and the whole transistor lane
.include corner.inc
.include lane.inc
.csparam t_meas0 = {t_meas0}
.csparam t_meas1 = {t_meas1}

* supplies, the lane's own and the bench's
Vdd vdd 0 DC {vdd}
Iref vdd iref DC 50u
Vddb vddb 0 DC {vdd}

* transmitter (Btxp, Btxn in the include), line, pads
Xtx txe_p txe_n tx_p tx_n 0 bench_tx
Xch tx_p tx_n rx_p rx_n line
Xbd rx_p rx_n pad_p pad_n 0 bench_board

* boost code, calibration and the trained codes (cp*, cm*, ce* in the include)
Vb0 boost0 0 DC {vdd*b0}
Vb1 boost1 0 DC {vdd*b1}
Vb2 boost2 0 DC {vdd*b2}
Vcal cal_short 0 DC 0
Vfe frc_en 0 DC 0
Vfs frc_sel 0 DC 0

* four bench clock phases, phase 0 placed at the model's sampling instant
Xck ck0 ck1 ck2 ck3 vddb 0 bench_clocks first={first}

Xlane pad_p pad_n ck0 ck1 ck2 ck3 iref boost0 boost1 boost2 cal_short frc_en frc_sel cp0_0 cp0_1
+ cp0_2 cp0_3 cp0_4 cp0_5 cp0_6 cm0_0 cm0_1 cm0_2 cm0_3 cm0_4 cm0_5 cm0_6 cp1_0 cp1_1 cp1_2 cp1_3
+ cp1_4 cp1_5 cp1_6 cm1_0 cm1_1 cm1_2 cm1_3 cm1_4 cm1_5 cm1_6 cp2_0 cp2_1 cp2_2 cp2_3 cp2_4 cp2_5
+ cp2_6 cm2_0 cm2_1 cm2_2 cm2_3 cm2_4 cm2_5 cm2_6 cp3_0 cp3_1 cp3_2 cp3_3 cp3_4 cp3_5 cp3_6 cm3_0
+ cm3_1 cm3_2 cm3_3 cm3_4 cm3_5 cm3_6 ce0 ce1 ce2 ce3 ce4 ce5 ce6 q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1
+ clk300 vdd 0 lane

.ic v(xlane.sbus_p)={bus_ic} v(xlane.sbus_n)={bus_ic} v(xlane.xfront.xbus.vb)={bus_rest}
.tran 1p {t_stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints
meas tran ivdd_avg avg i(Vdd) from=$&t_meas0 to=$&t_meas1
wrdata lane.txt v(xlane.sbus_p) v(xlane.sbus_n) v(clk300) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xlane.xcore.d0) v(xlane.xcore.d1) v(xlane.xcore.d2) v(xlane.xcore.d3)
+ v(xlane.xcore.ckb0) v(xlane.xcore.ckb1) v(xlane.xcore.ckb2) v(xlane.xcore.ckb3)
.endc
.end
