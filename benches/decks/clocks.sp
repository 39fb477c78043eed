* anirx model step clocks: the charge that each clock pin of a phase takes on the rising edge
.include corner.inc

* supplies
Vdd vdd 0 DC {vdd}
Vddb vddb 0 DC {vdd}

* one phase clock with its spine estimate, its first rising edge metered from the pins' reset
Xck ck vddb 0 bench_clock first=0.6n
Xcb ck ckb vdd 0 clk_buf
Cspine ckb 0 50f

* every pin of the phase behind a 0 V meter: the slicer pair, the error slicer's StrongARM and
* the demux's clock input, the slicers deciding a 10 mV input, and a lone dfe_mux for the decks
* that hold one without its pair
Vcm cm 0 DC {0.6875*vdd}
Vcmp cmp 0 DC {0.6875*vdd + 0.01}
Vmpr ckb pin_pr DC 0
Xpr cmp cm pin_pr 0 0 0 d vdd 0 slicer_pair_static
Cd d 0 20f
Xthr t_p t_n vdd 0 bench_thr
Vmsa ckb pin_sa DC 0
Xsa cmp cm pin_sa o_p o_n t_p t_n vdd 0 strongarm
Vmmx ckb pin_mx DC 0
Xmx 0 0 0 0 0 pin_mx dmx vdd 0 dfe_mux
Cdmx dmx 0 20f
Vmdm ckb pin_dm DC 0
Xdm pin_dm dm_p dm_n vdd 0 demux_ckin
Cdmp dm_p 0 10f
Cdmn dm_n 0 15f

* Newton's direct attempt at the operating point never converges here, so the op starts with gmin
* stepping.
.option noopiter
.control
set wr_singlescale
set wr_vecnames
tran 1p 1.05n 0 2p
wrdata clocks.txt v(ckb) i(vmpr) i(vmsa) i(vmmx) i(vmdm)
.endc
.end
