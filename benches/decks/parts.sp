* anirx bench parts: threshold stand-in, clock and data drivers
.include ../../circuits/rppd_fit.inc

* threshold pair for a StrongARM whose code never changes in a deck
* The DAC's measured DC output at its code (ap, an in vdd) behind the DAC's own Thevenin
* resistance and decoupling MIMs. The sinks are static, so the StrongARM sees the same source, and
* a DAC's 56 transistors would double a slicer deck's time.
.subckt bench_thr thr_p thr_n vdd vss ap=0.6875 an=0.6875 rth=5000
xr1p vdd thr_p vss rppd w=1u l={(rth/ap-rppd_ohm_heads)/rppd_ohm_um*1e-6}
xr2p thr_p vss vss rppd w=1u l={(rth/(1-ap)-rppd_ohm_heads)/rppd_ohm_um*1e-6}
xr1n vdd thr_n vss rppd w=1u l={(rth/an-rppd_ohm_heads)/rppd_ohm_um*1e-6}
xr2n thr_n vss vss rppd w=1u l={(rth/(1-an)-rppd_ohm_heads)/rppd_ohm_um*1e-6}
xcp thr_p vss cap_cmim w=15u l=15u
xcn thr_n vss cap_cmim w=15u l=15u
xcd thr_p thr_n cap_cmim w=15u l=15u
.ends bench_thr

* one bench clock phase into a clk_buf pin
* A 600 MHz sine squared up by two kit inverters with 20 fF of wire, standing for the clock
* distribution before the pin. The output is low before FIRST, its first rising edge (the sine's
* rising crossing of vdd/2). A sine sets no breakpoints.
.subckt bench_clock out vddb vss first=1n
Vsin sin vss SIN({vdd/2} {vdd/2} 600e6 {first - 0.25/600e6} 0 -90)
xpren src sin vss vss sg13_lv_nmos w=2u l=0.13u
xprep src sin vddb vddb sg13_lv_pmos w=4.5u l=0.13u
xdrvn out src vss vss sg13_lv_nmos w=4u l=0.13u
xdrvp out src vddb vddb sg13_lv_pmos w=9u l=0.13u
cdrv out vss 20f
.ends bench_clock

* the four bench clock phases, phase k rising k UI after FIRST
.subckt bench_clocks ck0 ck1 ck2 ck3 vddb vss first=1n
xck0 ck0 vddb vss bench_clock first={first}
xck1 ck1 vddb vss bench_clock first={first + 1/2.4e9}
xck2 ck2 vddb vss bench_clock first={first + 2/2.4e9}
xck3 ck3 vddb vss bench_clock first={first + 3/2.4e9}
.ends bench_clocks

* logic level into a block, through a kit inverter (the source is inverted) and 20 fF of wire
.subckt bench_data src out vddb vss
xdn out src vss vss sg13_lv_nmos w=1.5u l=0.13u
xdp out src vddb vddb sg13_lv_pmos w=3u l=0.13u
cw out vss 20f
.ends bench_data

* bench transmitter, EMF behind 50 ohm a side and its own 200 fF a side
.subckt bench_tx txe_p txe_n tx_p tx_n vss
rtxp txe_p tx_p 50
rtxn txe_n tx_n 50
ctxp tx_p vss 200f
ctxn tx_n vss 200f
.ends bench_tx

* board coupling (100 nF a side) and the receiver's 200 fF pads
.subckt bench_board rx_p rx_n pad_p pad_n vss
cacp rx_p pad_p 100n
cacn rx_n pad_n 100n
cpadp pad_p vss 200f
cpadn pad_n vss 200f
.ends bench_board

* the slicer bus's load in the lane as the model's decks hold it
* Twelve StrongARMs, three a phase, on four clk_buf fed by bench clocks from FIRST on, each with its
* own threshold pair at code 0, and CLOAD for the rest of each phase's clock load. Their SR latches
* are left off, because an SR input adds only about 1.5 fF to an output that regenerates after the
* decision.
.subckt bench_bus_load in_p in_n vdd vddb vss first=1n cload=100f
xck ck0 ck1 ck2 ck3 vddb vss bench_clocks first={first}
xcb0 ck0 ckb0 vdd vss clk_buf
xcb1 ck1 ckb1 vdd vss clk_buf
xcb2 ck2 ckb2 vdd vss clk_buf
xcb3 ck3 ckb3 vdd vss clk_buf
cl0 ckb0 vss {cload}
cl1 ckb1 vss {cload}
cl2 ckb2 vss {cload}
cl3 ckb3 vss {cload}
xt0 t0_p t0_n vdd vss bench_thr
xt1 t1_p t1_n vdd vss bench_thr
xt2 t2_p t2_n vdd vss bench_thr
xt3 t3_p t3_n vdd vss bench_thr
xt4 t4_p t4_n vdd vss bench_thr
xt5 t5_p t5_n vdd vss bench_thr
xt6 t6_p t6_n vdd vss bench_thr
xt7 t7_p t7_n vdd vss bench_thr
xt8 t8_p t8_n vdd vss bench_thr
xt9 t9_p t9_n vdd vss bench_thr
xt10 t10_p t10_n vdd vss bench_thr
xt11 t11_p t11_n vdd vss bench_thr
xsa0 in_p in_n ckb0 o0_p o0_n t0_p t0_n vdd vss strongarm
xsa1 in_p in_n ckb0 o1_p o1_n t1_p t1_n vdd vss strongarm
xsa2 in_p in_n ckb0 o2_p o2_n t2_p t2_n vdd vss strongarm
xsa3 in_p in_n ckb1 o3_p o3_n t3_p t3_n vdd vss strongarm
xsa4 in_p in_n ckb1 o4_p o4_n t4_p t4_n vdd vss strongarm
xsa5 in_p in_n ckb1 o5_p o5_n t5_p t5_n vdd vss strongarm
xsa6 in_p in_n ckb2 o6_p o6_n t6_p t6_n vdd vss strongarm
xsa7 in_p in_n ckb2 o7_p o7_n t7_p t7_n vdd vss strongarm
xsa8 in_p in_n ckb2 o8_p o8_n t8_p t8_n vdd vss strongarm
xsa9 in_p in_n ckb3 o9_p o9_n t9_p t9_n vdd vss strongarm
xsa10 in_p in_n ckb3 o10_p o10_n t10_p t10_n vdd vss strongarm
xsa11 in_p in_n ckb3 o11_p o11_n t11_p t11_n vdd vss strongarm
.ends bench_bus_load
