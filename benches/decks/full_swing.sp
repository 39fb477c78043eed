* anirx model step full_swing: PRBS7 through the line and the front end, the bus clocked as in the lane
.include corner.inc
.include full_swing.inc

* supplies
Vdd vdd 0 DC {vdd}
Iref vdd iref DC 50u
Vddb vddb 0 DC {vdd}

* transmitter (Btxp, Btxn in the include), line, pads
Xtx txe_p txe_n tx_p tx_n 0 bench_tx
Xch tx_p tx_n rx_p rx_n line
Xbd rx_p rx_n pad_p pad_n 0 bench_board

* front end at the boost code
Vb0 boost0 0 DC {vdd*b0}
Vb1 boost1 0 DC {vdd*b1}
Vb2 boost2 0 DC {vdd*b2}
Vcal cal_short 0 DC 0
Xfront pad_p pad_n iref boost0 boost1 boost2 cal_short sbus_p sbus_n iunit vdd 0 lane_front
Xload sbus_p sbus_n vdd vddb 0 bench_bus_load first={first} cload={cload}

.ic v(sbus_p)={bus_ic} v(sbus_n)={bus_ic} v(xfront.xbus.vb)={bus_rest}
.tran 1p {t_stop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints
wrdata full_swing.txt v(sbus_p) v(sbus_n)
.endc
.end
