* anirx model step aperture: the DFE slicers' sampling instant and aperture, on a step that comes 4 ps later each cycle
.include corner.inc
.include aperture.inc

* supplies
Vdd vdd 0 DC {vdd}
Vddb vddb 0 DC {vdd}

* two copies of the phase clock, each loaded as one phase of the lane: ckb with one pair and the
* rest of the phase, ckc with two pairs and what is left
Xck ck vddb 0 bench_clock first={first}
Xcb ck ckb vdd 0 clk_buf
Cloadb ckb 0 {cload_one}
Xck2 ck2 vddb 0 bench_clock first={first}
Xcb2 ck2 ckc vdd 0 clk_buf
Cloadc ckc 0 {cload_two}

* Three slicer pairs at code 0, each on its own input: a step from +A to -A (Bin0..Bin2 in the
* include) at the bus's in-lane common mode, through 50 ohm a side, offset by 0, +0.6 A and -0.6 A
Bp0 ep0 0 V = {bus_cm} + v(vi0)/2
Bn0 en0 0 V = {bus_cm} - v(vi0)/2
Bp1 ep1 0 V = {bus_cm} + v(vi1)/2
Bn1 en1 0 V = {bus_cm} - v(vi1)/2
Bp2 ep2 0 V = {bus_cm} + v(vi2)/2
Bn2 en2 0 V = {bus_cm} - v(vi2)/2
Rp0 ep0 in0_p 50
Rn0 en0 in0_n 50
Rp1 ep1 in1_p 50
Rn1 en1 in1_n 50
Rp2 ep2 in2_p 50
Rn2 en2 in2_n 50
X0 in0_p in0_n ckb 0 0 0 d0 vdd 0 slicer_pair_static apc={zp} anc={zn} apm={zp} anm={zn}
X1 in1_p in1_n ckc 0 0 0 d1 vdd 0 slicer_pair_static apc={zp} anc={zn} apm={zp} anm={zn}
X2 in2_p in2_n ckc 0 0 0 d2 vdd 0 slicer_pair_static apc={zp} anc={zn} apm={zp} anm={zn}
Cd0 d0 0 20f
Cd1 d1 0 20f
Cd2 d2 0 20f

* Newton's direct attempt at the operating point never converges here, so the op starts with gmin
* stepping.
.option noopiter
.tran 1p {t_stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints
wrdata aperture.txt v(ckb) v(x0.qpb) v(x0.qmb) v(x1.qpb) v(x1.qmb) v(x2.qpb) v(x2.qmb)
.endc
.end
