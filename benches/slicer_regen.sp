* slicer_regen: StrongARM regeneration time for a 20 mV input at the slicer bus's common mode.
*
* Circuit: one strongarm with its sr_latch (the lane's: q_n drives a dfe_mux's a input, whose d carries
* the 20 fF wire estimate to the next phase), its threshold pair fed by a slicer_dac at code 0, the
* DAC's unit from lane_bias with an ideal 50 uA iref. Input: +-20 mV differential (alternating every
* clock, changed in the middle of reset) at 0.7 x vdd, the common mode bus_couple sets, with the
* 80 fF wire estimate per side. Clock: 600 MHz, 0 to vdd, 50 ps linear edges (40 ps 10-90 %, the
* edge clk_buf delivers), 2 UI high.
*
* Definition (resolved to rail): resolve_ps is the time from the clock's rising edge crossing vdd/2
* at the strongarm's ck pin to the deciding (falling) output crossing 0.1 x vdd, i.e. within 10 % of
* the rail, where the SR latch has long flipped (its NAND trips near vdd/2). The worse of a +20 mV
* decision (out_p falls) and a -20 mV decision (out_n falls) after the opposite one is printed.
* Also printed: q_ps (clock to the SR latch output crossing vdd/2, same two decisions, worse) and
* loser_min_v (the lowest the non-deciding output dips, which must stay above the latch's trip).
.param vcm = '0.7*vdd'
.param vid = 0.02
.param tck = 1.6667e-9
vdd vdd 0 {vdd}
vss vss 0 0
* clock: first rising edge at 0.5 ns
vck ck 0 pulse(0 {vdd} 0.5n 50p 50p {tck/2-50p} {tck})
* input: +vid/2 in the cycle starting 0.5 ns, -vid/2 in the next, ... (switches while ck is low)
vip in_p 0 pulse({vcm+vid/2} {vcm-vid/2} {0.5n+0.75*tck} 20p 20p {tck-20p} {2*tck})
vin in_n 0 pulse({vcm-vid/2} {vcm+vid/2} {0.5n+0.75*tck} 20p 20p {tck-20p} {2*tck})
* wire estimate: slicer bus to nine slicers, 80 fF per side
cwp in_p 0 80f
cwn in_n 0 80f
* bias and threshold DAC (code 0)
iref vdd iref 50u
vib1 ib1 0 0.6
vib2 ib2 0 0.6
xbias iref ib1 ib2 iunit vdd vss lane_bias
xdac vss vss vss vss vss vss vss thr_p thr_n iunit vdd vss slicer_dac
* device under test and its lane load
xsa in_p in_n ck out_p out_n thr_p thr_n vdd vss strongarm
xsr out_p out_n q qb vdd vss sr_latch
xmx qb vss vss vss vss ck d vdd vss dfe_mux
* wire estimate: d to the next phase, 20 fF
cwd d 0 20f
.tran 1p 6.5n
.control
run
let vh = 0.5*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
* third and fourth evaluations (clock edges at 3.83 ns and 5.50 ns): +20 mV, then -20 mV
meas tran r_pos trig v(ck) val=$&vh rise=3 targ v(out_p) val=$&v10 fall=1 td=3.8n
meas tran r_neg trig v(ck) val=$&vh rise=4 targ v(out_n) val=$&v10 fall=1 td=5.45n
meas tran q_pos trig v(ck) val=$&vh rise=3 targ v(q) val=$&vh rise=1 td=3.8n
meas tran q_neg trig v(ck) val=$&vh rise=4 targ v(q) val=$&vh fall=1 td=5.45n
meas tran lmin_p min v(out_n) from=3.8n to=4.6n
meas tran lmin_n min v(out_p) from=5.45n to=6.3n
let resolve_ps = 1e12*max(r_pos, r_neg)
let q_ps = 1e12*max(q_pos, q_neg)
let loser_min_v = min(lmin_p, lmin_n)
print resolve_ps q_ps loser_min_v
.endc
.end
