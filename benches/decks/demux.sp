* anirx model step demux: every flop's capture margins on PRBS7 data from the earliest decisions
.include corner.inc
.include demux.inc

* supplies
Vdd vdd 0 DC {vdd}
Vddb vddb 0 DC {vdd}

* four phases
Xck ck0 ck1 ck2 ck3 vddb 0 bench_clocks first={first}
Xcb0 ck0 ckb0 vdd 0 clk_buf
Xcb1 ck1 ckb1 vdd 0 clk_buf
Xcb2 ck2 ckb2 vdd 0 clk_buf
Xcb3 ck3 ckb3 vdd 0 clk_buf
Cl0 ckb0 0 {cload}
Cl1 ckb1 0 {cload}
Cl2 ckb2 0 {cload}
Cl3 ckb3 0 {cload}

* decisions d0..d3 and e0 as the dfe_mux's output stage drives them (sources in the include)
Xd0 s_d0 d0 vddb 0 bench_data
Xd1 s_d1 d1 vddb 0 bench_data
Xd2 s_d2 d2 vddb 0 bench_data
Xd3 s_d3 d3 vddb 0 bench_data
Xe0 s_e0 e0 vddb 0 bench_data

Xdmx ckb0 ckb1 ckb2 ckb3 d0 d1 d2 d3 e0 q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clk300 vdd 0 demux
Cq0 q0 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cq6 q6 0 10f
Cq7 q7 0 10f
Cqe0 qe0 0 10f
Cqe1 qe1 0 10f
Cclk300 clk300 0 50f

* Newton's direct attempt at the operating point never converges here, so the op starts with gmin
* stepping.
.option noopiter
.tran 1p {t_stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints
* every flop's d and clock pin
wrdata demux.txt v(d0) v(d1) v(d2) v(d3) v(e0) v(xdmx.a0) v(xdmx.a1) v(xdmx.a2) v(xdmx.ae)
+ v(xdmx.c0p) v(xdmx.c1p) v(xdmx.c2p) v(xdmx.c3p) v(xdmx.divd) v(xdmx.h0) v(xdmx.h1) v(xdmx.h2)
+ v(xdmx.h3) v(xdmx.he) v(xdmx.hn) v(xdmx.hp) v(xdmx.r0) v(xdmx.r1) v(xdmx.r2) v(xdmx.r3) v(xdmx.re)
.endc
.end
