* anirx model step sensitivity: a DFE slicer's decision at d and its retimer, from 32 mV down to 0.5 mV
.include corner.inc
.include sensitivity.inc

* supplies
Vdd vdd 0 DC {vdd}
Vddb vddb 0 DC {vdd}

* slicer phase and the rest of its load
Xcka cka vddb 0 bench_clock first={first}
Xcba cka ckba vdd 0 clk_buf
Cla ckba 0 {cload_slicer}

* input (Bin in the include) at the bus's in-lane common mode, through 50 ohm a side
Bp ep 0 V = {bus_cm} + v(vin)/2
Bn en 0 V = {bus_cm} - v(vin)/2
Rp ep in_p 50
Rn en in_n 50

* slicer pair at code 0 with its mux forced to the +h1 slicer, the error StrongARM beside it
Vfrc frc 0 DC {vdd}
Xpr in_p in_n ckba 0 frc frc d vdd 0 slicer_pair_static apc={zp} anc={zn} apm={zp} anm={zn}
Cwd d 0 20f
Xte te_p te_n vdd 0 bench_thr rth=10000
Xse in_p in_n ckba oe_p oe_n te_p te_n vdd 0 strongarm
Xle oe_p oe_n e e_n vdd 0 sr_latch

* capture phase: the demux's retimer of d0 and the other flops on its clock edge (include)
Xckc ckc vddb 0 bench_clock first={first_capture}
Xcbc ckc ckbc vdd 0 clk_buf
Clc ckbc 0 {cload_capture}
Xckin ckbc cp cn vdd 0 demux_ckin
Crq rq 0 5f

* Newton's direct attempt at the operating point never converges here, so the op starts with gmin
* stepping.
.option noopiter
.tran 1p {t_stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints
wrdata sensitivity.txt v(ckba) v(ckbc) v(cp) v(cn) v(xpr.qp) v(d) v(rq)
.endc
.end
