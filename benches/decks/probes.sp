* anirx model step probes: the demux flop's setup and hold and the dfe_mux latch's hold
.include corner.inc
.include probes.inc

* supplies
Vdd vdd 0 DC {vdd}
Vddb vddb 0 DC {vdd}

* probe phase and the rest of its load
Xckp ckp vddb 0 bench_clock first={first}
Xcbp ckp ckbp vdd 0 clk_buf
Clp ckbp 0 {cload}
Xckinp ckbp pp pn vdd 0 demux_ckin

* Data edges swept through the flop's capture (ds for setup, dh for hold) and a select swept
* through the latch's closing (dsel), each from a kit inverter (include)
Xps ds qs pp pn vdd 0 demux_dff
Xph dh qh pp pn vdd 0 demux_dff
Cqs qs 0 5f
Cqh qh 0 5f
Vmxa mxa 0 DC {vdd}
Xmxp 0 mxa dsel 0 0 ckbp dmx vdd 0 dfe_mux
Cwdmx dmx 0 20f

* Newton's direct attempt at the operating point never converges here, so the op starts with gmin
* stepping.
.option noopiter
.tran 1p {t_stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints
wrdata probes.txt v(ckbp) v(pp) v(ds) v(qs) v(dh) v(qh) v(dsel) v(dmx)
.endc
.end
