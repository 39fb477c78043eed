* anirx lane step instant: the DFE slicers' sampling instant, on a step that comes 4 ps later each cycle
.include corner.inc
.include instant.inc

* supplies
Vdd vdd 0 DC {vdd}
Vddb vddb 0 DC {vdd}

* phase clock with the rest of its load
Xck ck vddb 0 bench_clock first={first}
Xcb ck ckb vdd 0 clk_buf
Cloadb ckb 0 {cload_one}

* a slicer pair at code 0 on a step from +A to -A (Bin0 in the include) at the bus's in-lane
* common mode, through 50 ohm a side
Bp0 ep0 0 V = {bus_cm} + v(vi0)/2
Bn0 en0 0 V = {bus_cm} - v(vi0)/2
Rp0 ep0 in0_p 50
Rn0 en0 in0_n 50
X0 in0_p in0_n ckb 0 0 0 d0 vdd 0 slicer_pair_static apc={zp} anc={zn} apm={zp} anm={zn}
Cd0 d0 0 20f

* Newton's direct attempt at the operating point never converges here, so the op starts with gmin
* stepping.
.option noopiter
.tran 1p {t_stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints
wrdata instant.txt v(ckb) v(x0.qpb) v(x0.qmb)
.endc
.end
