* Behavioural stand-ins for the anirx leaf blocks (not product circuits; see README.md here).
* Same ports as circuits/*.sp. Ideal elements only.

.model bh_sw sw vt=0.5 vh=0.01 ron=10 roff=1e12

* termination: 2 x 50 ohm to a mid-supply tap; cal_short is ignored
.subckt rx_term pad_p pad_n cal_short vdd vss
Rp pad_p ct 50
Rn pad_n ct 50
Bct ct vss V = 0.5*v(vdd,vss)
.ends rx_term

* one CTLE stage: a zero at 320 MHz and poles at 1.3 GHz and 6 GHz, about 9 dB of boost, any code
.subckt ctle_stage in_p in_n out_p out_n boost0 boost1 boost2 ibias vdd vss
Ein x vss in_p in_n 1
R1 x y 1k
C1 x y 0.5p
R2 y vss 333
Ebuf z vss y vss 4
R3 z w 100
C3 w vss 0.265p
Bp out_p vss V = 0.5*v(vdd,vss) + 0.5*v(w,vss)
Bn out_n vss V = 0.5*v(vdd,vss) - 0.5*v(w,vss)
Rib ibias vss 10k
.ends ctle_stage

* AC coupling onto the slicer bus, biased at 0.7 x vdd
.subckt bus_couple in_p in_n out_p out_n vdd vss
Cp in_p out_p 2p
Cn in_n out_n 2p
Bcm cm vss V = 0.7*v(vdd,vss)
Rp out_p cm 100k
Rn out_n cm 100k
.ends bus_couple

.subckt lane_bias iref ib1 ib2 iunit vdd vss
Rr iref vss 10k
R1 ib1 vdd 10k
R2 ib2 vdd 10k
Ru iunit vss 10k
.ends lane_bias

* non-inverting clock buffer: a sharpened copy of the input, 30 ps of delay
.subckt clk_buf ck_in ck_out vdd vss
Bx x vss V = v(vdd,vss)*0.5*(1+tanh((v(ck_in,vss)-0.5*v(vdd,vss))/0.03))
T1 x vss y vss z0=50 td=30p
Ry y vss 50
Ro y ck_out 100
Co ck_out vss 50f
.ends clk_buf

* ideal sampler: the input less the threshold, held at ck rising; active-low outputs while ck is high
.subckt strongarm in_p in_n ck out_p out_n thr_p thr_n vdd vss
Bd dec vss V = 0.5*(1+tanh(((v(in_p)-v(in_n))-(v(thr_p)-v(thr_n)))/1m))
Bckb ckb vss V = 1 - v(ck,vss)/v(vdd,vss)
S1 dec h ckb vss bh_sw
Ch h vss 10f
Rh h vss 1e9
Bp xp vss V = v(vdd,vss)*(1 - v(h,vss)*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/0.03)))
Bn xn vss V = v(vdd,vss)*(1 - (1-v(h,vss))*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/0.03)))
Rp xp out_p 100
Cp out_p vss 20f
Rn xn out_n 100
Cn out_n vss 20f
.ends strongarm

* set-reset latch with active-low inputs
.subckt sr_latch s_n r_n q q_n vdd vss
Bh vss h I = 1m*((v(s_n,vss)<0.5*v(vdd,vss)) ? (v(vdd,vss)-v(h,vss)) : ((v(r_n,vss)<0.5*v(vdd,vss)) ? (0-v(h,vss)) : 0))
Ch h vss 10f
Rh h vss 1e9
Eq q vss h vss 1
Bqn q_n vss V = v(vdd,vss) - v(h,vss)
.ends sr_latch

* 7-bit two's complement threshold, k x 3 mV a step (k as in circuits/slicer_dac.sp), centred on 0.7 x vdd
.subckt slicer_dac c0 c1 c2 c3 c4 c5 c6 thr_p thr_n iunit vdd vss k=1
Bk kc vss V = (v(c0,vss)>0.5*v(vdd,vss)) + 2*(v(c1,vss)>0.5*v(vdd,vss)) + 4*(v(c2,vss)>0.5*v(vdd,vss)) + 8*(v(c3,vss)>0.5*v(vdd,vss)) + 16*(v(c4,vss)>0.5*v(vdd,vss)) + 32*(v(c5,vss)>0.5*v(vdd,vss)) - 64*(v(c6,vss)>0.5*v(vdd,vss))
Bp thr_p vss V = 0.7*v(vdd,vss) + 0.5*{k*3m}*v(kc,vss)
Bn thr_n vss V = 0.7*v(vdd,vss) - 0.5*{k*3m}*v(kc,vss)
.ends slicer_dac

* mux into a latch transparent while ck is high
.subckt dfe_mux a b sel frc_en frc_sel ck d vdd vss
Bm m vss V = (((v(frc_en,vss)>0.5*v(vdd,vss)) ? v(frc_sel,vss) : v(sel,vss)) > 0.5*v(vdd,vss)) ? v(a,vss) : v(b,vss)
Bh vss h I = 1m*(v(m,vss)-v(h,vss))*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/0.03))
Ch h vss 10f
Rh h vss 1e9
Ed d vss h vss 1
.ends dfe_mux

* no behavioural demux: outputs held low, clk300 a copy of ck0 (the lane script compares d0..d3 in
* this mode; see README.md here)
.subckt demux ck0 ck1 ck2 ck3 d0 d1 d2 d3 e0 q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clk300 vdd vss
R0 q0 vss 1k
R1 q1 vss 1k
R2 q2 vss 1k
R3 q3 vss 1k
R4 q4 vss 1k
R5 q5 vss 1k
R6 q6 vss 1k
R7 q7 vss 1k
R8 qe0 vss 1k
R9 qe1 vss 1k
Eck clk300 vss ck0 vss 1
.ends demux
