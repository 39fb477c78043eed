* anirx model step settle: the slicer bus's clocked mean on an idle line, from a starting value
.include corner.inc
.include settle.inc
.csparam t_from = {t_from}
.csparam t_stop = {t_stop}

* supplies
Vdd vdd 0 DC {vdd}
Iref vdd iref DC 50u
Vddb vddb 0 DC {vdd}

* idle transmitter at the far end of a matched line
Vtx txe 0 DC 0.6
Rtxp txe rx_p 50
Rtxn txe rx_n 50
Xbd rx_p rx_n pad_p pad_n 0 bench_board

* front end at the boost code
Vb0 boost0 0 DC {vdd*b0}
Vb1 boost1 0 DC {vdd*b1}
Vb2 boost2 0 DC {vdd*b2}
Vcal cal_short 0 DC 0
Xfront pad_p pad_n iref boost0 boost1 boost2 cal_short sbus_p sbus_n iunit vdd 0 lane_front
Xload sbus_p sbus_n vdd vddb 0 bench_bus_load first={first} cload={cload}

* Newton's direct attempt at the operating point never converges here, so the op starts with gmin
* stepping.
.option noopiter

* Held with the bus, bus_couple's bias node would take about 17 mV of the bus's offset and bring it
* back over some 100 ns, so it starts at rest.
.ic v(sbus_p)={bus_ic} v(sbus_n)={bus_ic} v(xfront.xbus.vb)={bus_rest}
.tran 1p {t_stop} 0 20p

.control
run
rusage totiter tranpoints
let buscm = (v(sbus_p) + v(sbus_n)) / 2
meas tran bus_mean avg buscm from=$&t_from to=$&t_stop
.endc
.end
