* slicer_path: bench clock to retimed bit for a +-3 mV input, slicer pair through the demux retimer
* Phase 0's pair sits on clk_buf with the rest of its phase's load as transistors, and its d goes
* to the retimer R0 on ck2 as in lane_core. The demux cell itself is not instantiated, only its
* flops and clock pin buffers.
.include ../circuits/demux.sp
.param vid = 3m
.param ui = 416.667p
.param tck = '4*ui'
.param t0 = 2n

* code 0 threshold
* slicer_dac's dividers (Thevenin 5 kohm at 0.6875 x vdd) with its decoupling MIMs
.subckt code0_thr thr_p thr_n vdd vss
xr1p vdd thr_p vss rppd w=1u l=28.04u
xr2p thr_p vss vss rppd w=1u l=62.01u
xr1n vdd thr_n vss rppd w=1u l=28.04u
xr2n thr_n vss vss rppd w=1u l=62.01u
xcp thr_p vss cap_cmim w=15u l=15u
xcn thr_n vss cap_cmim w=15u l=15u
xcd thr_p thr_n cap_cmim w=15u l=15u
.ends code0_thr

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* bench clocks
* 600 MHz sines squared by two kit inverters, rising through vdd/2 at t0 (phase 0) and t0 + 2 UI
* (phase 2)
vsa sina 0 sin({vdd/2} {vdd/2} 600meg {t0-ui} 0 -90)
xpna srca sina 0 0 sg13_lv_nmos w=2u l=0.13u
xppa srca sina vddb vddb sg13_lv_pmos w=4.5u l=0.13u
xdna cka srca 0 0 sg13_lv_nmos w=4u l=0.13u
xdpa cka srca vddb vddb sg13_lv_pmos w=9u l=0.13u
cdra cka 0 20f
vsc sinc 0 sin({vdd/2} {vdd/2} 600meg {t0+ui} 0 -90)
xpnc srcc sinc 0 0 sg13_lv_nmos w=2u l=0.13u
xppc srcc sinc vddb vddb sg13_lv_pmos w=4.5u l=0.13u
xdnc ckc srcc 0 0 sg13_lv_nmos w=4u l=0.13u
xdpc ckc srcc vddb vddb sg13_lv_pmos w=9u l=0.13u
cdrc ckc 0 20f

* bus
* 50 ohm a side stands for the CTLE's TIA, then bus_couple and the wire estimate. The input is 0 at
* the operating point, so that bus_couple holds the data's mean, then +-3 mV alternating and
* changing in the middle of reset. The second source of each side takes the mean out.
vcm cm 0 0.6
vsp1 ep1 cm pulse(0 {vid/2} {t0-2*ui+0.1n} 20p 20p {tck-20p} {2*tck})
vsp2 ep ep1 pulse(0 {-vid/4} {t0-2*ui+0.1n} 20p 20p 1 2)
vsn1 en1 cm pulse(0 {-vid/2} {t0-2*ui+0.1n} 20p 20p {tck-20p} {2*tck})
vsn2 en en1 pulse(0 {vid/4} {t0-2*ui+0.1n} 20p 20p 1 2)
rsp ep co_p 50
rsn en co_n 50
xbus co_p co_n in_p in_n vdd vss bus_couple
cwp in_p 0 80f
cwn in_n 0 80f

* code 0 thresholds, one for each of the pair's slicers and one shared by the others
xtp tp_p tp_n vdd vss code0_thr
xtm tm_p tm_n vdd vss code0_thr
xtz tz_p tz_n vdd vss code0_thr

* phase 0: slicer pair, error slicer, demux pin, spine
xcba cka ckba vdd vss clk_buf
xsap in_p in_n ckba op_p op_n tp_p tp_n vdd vss strongarm
xlp op_p op_n qp qpb vdd vss sr_latch
xsam in_p in_n ckba om_p om_n tm_p tm_n vdd vss strongarm
xlm om_p om_n qm qmb vdd vss sr_latch
xmx qpb qmb sel vss vss ckba d vdd vss dfe_mux
xsae in_p in_n ckba oe_p oe_n tz_p tz_n vdd vss strongarm
xle oe_p oe_n e eb vdd vss sr_latch
xcka ckba a0p a0n vdd vss demux_ckin
xr2 vss r2q a0p a0n vdd vss demux_dff
cspa ckba 0 50f

* select
* The previous phase's d through a kit inverter and 20 fF. 1 for eight cycles, so the +h1 slicer
* reaches d, then 0 for the -h1 slicer.
vsel seln 0 pulse(0 {vdd} {t0+9*tck+2.5*ui} 20p 20p 1 2)
xsn sel seln 0 0 sg13_lv_nmos w=1.5u l=0.13u
xsp sel seln vddb vddb sg13_lv_pmos w=3u l=0.13u
cws sel 0 20f

* d load: wire, the next phase's select, the retimer
cwd d 0 20f
xnx vss vss d vss vss vss dnx vdd vss dfe_mux

* phase 2: its slicer pair and error-slicer dummy, the demux pin with R0 and RE, spine
xcbc ckc ckbc vdd vss clk_buf
xsc1 in_p in_n ckbc c1_p c1_n tz_p tz_n vdd vss strongarm
xlc1 c1_p c1_n c1q c1qb vdd vss sr_latch
xsc2 in_p in_n ckbc c2_p c2_n tz_p tz_n vdd vss strongarm
xlc2 c2_p c2_n c2q c2qb vdd vss sr_latch
xmc c1qb c2qb vss vss vss ckbc dc vdd vss dfe_mux
cwdc dc 0 20f
xsc3 in_p in_n ckbc c3_p c3_n tz_p tz_n vdd vss strongarm
xlc3 c3_p c3_n c3q c3qb vdd vss sr_latch
xckc ckbc cp cn vdd vss demux_ckin
xr0 d rq cp cn vdd vss demux_dff
xre e req cp cn vdd vss demux_dff
crq rq 0 5f
creq req 0 5f
* spine less the probes' demux_ckin pin (7 fF)
cspc ckbc 0 43f

* setup and hold probes
* Three more demux_dff on phase 2's clock, through their own demux_ckin, find the flop's setup time
* (10 % clock-to-q push-out). Data edges through kit inverters walk 30 ps a cycle later (two setup
* probes 15 ps apart, from 100 ps before phase 2's bench edge) or earlier (hold probe, from 600 ps
* after), across the capture at every corner.
vps srcs 0 pulse(0 {vdd} {t0+2*ui-100p} 20p 20p {tck+10p} {2*tck+60p})
xpsn ds srcs 0 0 sg13_lv_nmos w=1.5u l=0.13u
xpsp ds srcs vddb vddb sg13_lv_pmos w=3u l=0.13u
cwps ds 0 20f
vpt srct 0 pulse(0 {vdd} {t0+2*ui-85p} 20p 20p {tck+10p} {2*tck+60p})
xptn dt srct 0 0 sg13_lv_nmos w=1.5u l=0.13u
xptp dt srct vddb vddb sg13_lv_pmos w=3u l=0.13u
cwpt dt 0 20f
vph srch 0 pulse(0 {vdd} {t0+2*ui+600p} 20p 20p {tck-50p} {2*tck-60p})
xphn dh srch 0 0 sg13_lv_nmos w=1.5u l=0.13u
xphp dh srch vddb vddb sg13_lv_pmos w=3u l=0.13u
cwph dh 0 20f
xckp ckbc pp pn vdd vss demux_ckin
xfs ds qs pp pn vdd vss demux_dff
xft dt qt pp pn vdd vss demux_dff
xfh dh qh pp pn vdd vss demux_dff
cqs qs 0 5f
cqt qt 0 5f
cqh qh 0 5f

.option klu
.tran 1p {t0 + 19*tck} 0 10p
.control
set wr_singlescale
set wr_vecnames
run
* read by slicer_path_post.py
wrdata slicer_path.txt v(ckba) v(cp) v(pp) v(in_p) v(in_n) v(sel) v(qp) v(qm) v(d) v(rq) v(ds) v(qs) v(dt) v(qt) v(dh) v(qh)
.endc
.end
