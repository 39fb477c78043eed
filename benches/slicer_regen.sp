* slicer_regen: resolve time of both StrongARMs of one slicer_pair for a 20 mV input
* The pair is drawn and extracted where the configuration gives its layout.
* cells that the pair's own configuration does not list
.include ../circuits/lane_bias.sp
.include ../circuits/clk_buf.sp
.param vcm = '0.6875*vdd'
.param vid = 0.02
.param tck = 1.6667e-9
.param t0 = 1n
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* phase clock
* A 600 MHz sine squared by two kit inverters, then clk_buf with the rest of a phase's clock load:
* the 50 fF spine estimate and 27 fF for the error slicer's and the demux's clock pins (19.6 and
* 7.2 fF, measured in the model bench).
vsa sina 0 sin({vdd/2} {vdd/2} 600meg {t0-100p} 0 0)
xpna srca sina 0 0 sg13_lv_nmos w=2u l=0.13u
xppa srca sina vddb vddb sg13_lv_pmos w=4.5u l=0.13u
xdna cka srca 0 0 sg13_lv_nmos w=4u l=0.13u
xdpa cka srca vddb vddb sg13_lv_pmos w=9u l=0.13u
xcb cka ck vdd vss clk_buf
cspine ck 0 50f
cpins ck 0 27f

* bus
* 50 ohm a side with the 80 fF wire estimate, at the level it holds while the slicers evaluate
* (0.6875 x vdd). +vid in the cycles whose clock rises at t0, t0 + 2 tck, ... and -vid between,
* changed in the middle of reset.
vip ip 0 pulse({vcm+vid/2} {vcm-vid/2} {t0+0.75*tck} 20p 20p {tck-20p} {2*tck})
vin inn 0 pulse({vcm-vid/2} {vcm+vid/2} {t0+0.75*tck} 20p 20p {tck-20p} {2*tck})
rsp ip in_p 50
rsn inn in_n 50
cwp in_p 0 80f
cwn in_n 0 80f

* bias and the pair, both DACs at code 0
iref vdd iref 50u
vib1 ib1 0 0.6
vib2 ib2 0 0.6
xbias iref ib1 ib2 iunit vdd vss lane_bias
xpair in_p in_n ck vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss d iunit vdd vss
+ slicer_pair
* d carries the route to the next phase and the demux
cwd d 0 20f

.tran 1p '2n+5*tck'
.control
run
let vh = 0.5*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
* third and fourth evaluations: +20 mV (clock at t0 + 2 tck), then -20 mV (t0 + 3 tck)
* A slicer that decides the wrong way, or not at all, keeps 10 ns.
let rp_pos = 10n
let rp_neg = 10n
let rm_pos = 10n
let rm_neg = 10n
let qp_pos = 10n
let qp_neg = 10n
let qm_pos = 10n
let qm_neg = 10n
let ta = 1n + 2*1.6667n - 0.2n
let tb = 1n + 3*1.6667n - 0.2n
meas tran rp_pos trig v(ck) val=$&vh rise=1 td=$&ta targ v(xpair.op_p) val=$&v10 fall=1 td=$&ta
meas tran rp_neg trig v(ck) val=$&vh rise=1 td=$&tb targ v(xpair.op_n) val=$&v10 fall=1 td=$&tb
meas tran rm_pos trig v(ck) val=$&vh rise=1 td=$&ta targ v(xpair.om_p) val=$&v10 fall=1 td=$&ta
meas tran rm_neg trig v(ck) val=$&vh rise=1 td=$&tb targ v(xpair.om_n) val=$&v10 fall=1 td=$&tb
meas tran qp_pos trig v(ck) val=$&vh rise=1 td=$&ta targ v(xpair.qpb) val=$&vh fall=1 td=$&ta
meas tran qp_neg trig v(ck) val=$&vh rise=1 td=$&tb targ v(xpair.qpb) val=$&vh rise=1 td=$&tb
meas tran qm_pos trig v(ck) val=$&vh rise=1 td=$&ta targ v(xpair.qmb) val=$&vh fall=1 td=$&ta
meas tran qm_neg trig v(ck) val=$&vh rise=1 td=$&tb targ v(xpair.qmb) val=$&vh rise=1 td=$&tb
let te = ta + 0.8n
let tf = tb + 0.8n
meas tran lp_pos min v(xpair.op_n) from=$&ta to=$&te
meas tran lp_neg min v(xpair.op_p) from=$&tb to=$&tf
meas tran lm_pos min v(xpair.om_n) from=$&ta to=$&te
meas tran lm_neg min v(xpair.om_p) from=$&tb to=$&tf
* resolve: ck at the pin through vdd/2 to the deciding output through 0.1 x vdd
* q: ck to q_n through vdd/2; loser_min_v: the lowest the other output dips
* Each is the worse of both slicers and both signs.
let resolve_ps = 1e12*max(max(rp_pos, rp_neg), max(rm_pos, rm_neg))
let q_ps = 1e12*max(max(qp_pos, qp_neg), max(qm_pos, qm_neg))
let loser_min_v = min(min(lp_pos, lp_neg), min(lm_pos, lm_neg))
print resolve_ps q_ps loser_min_v
.endc
.end
