* dfe_mux: loop-unrolled DFE select and output latch for one phase (F8).
* Ports: a b sel frc_en frc_sel ck d vdd vss
*   d follows (frc_en ? frc_sel : sel) ? a : b while ck is high (latch transparent) and holds it
*   while ck is low (opaque), so a later decision cannot ripple into this bit before it is retimed.
*   a = q of the +h1 slicer (previous bit one), b = q of the -h1 slicer; sel = d of the previous
*   phase; frc_en/frc_sel (static, from the logic) force the selection during trim.
* Path a/b -> d: transmission gate, clocked inverter, output inverter; sel -> d adds an AOI22 and an
* inverter (sel settles a UI before a/b). (A first cut with an AOI22 and a two-inverter latch
* output took 430 ps from q to d at ss_cold; ck to d for 20 mV was 810 ps, near the 833 ps budget.)
* Static CMOS throughout: no precharge, no floating node; minimum-length devices.
.subckt dfe_mux a b sel frc_en frc_sel ck d vdd vss
* --- clock complement for the latch (one small inverter: ck pin load about 2 fF plus the latch gates)
xcki  ckb ck  vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xckn  ckb ck  vss vss sg13_lv_nmos w=0.6u l=0.13u
* --- frc_en complement (static)
xfei  feb frc_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfen  feb frc_en vss vss sg13_lv_nmos w=0.3u l=0.13u
* --- sb = not(frc_en.frc_sel + feb.sel): AOI22, sel on the inner (output-side) devices for speed
xs_p1 ns1 frc_en vdd vdd sg13_lv_pmos w=2u l=0.13u
xs_p2 ns1 frc_sel vdd vdd sg13_lv_pmos w=2u l=0.13u
xs_p3 sb  feb    ns1 vdd sg13_lv_pmos w=2u l=0.13u
xs_p4 sb  sel    ns1 vdd sg13_lv_pmos w=2u l=0.13u
xs_n1 sb  frc_sel ns2 vss sg13_lv_nmos w=1u l=0.13u
xs_n2 ns2 frc_en vss vss sg13_lv_nmos w=1u l=0.13u
xs_n3 sb  sel    ns3 vss sg13_lv_nmos w=1u l=0.13u
xs_n4 ns3 feb    vss vss sg13_lv_nmos w=1u l=0.13u
* --- s = not sb (drives the data AOI: two PMOS and two NMOS gates)
xsi_p s sb vdd vdd sg13_lv_pmos w=2u l=0.13u
xsi_n s sb vss vss sg13_lv_nmos w=1u l=0.13u
* --- m = s ? a : b: transmission-gate mux (1.2u/1u); a and b come from the SR latches' NOR outputs
xta_n m   s   a   vss sg13_lv_nmos w=1u   l=0.13u
xta_p m   sb  a   vdd sg13_lv_pmos w=1.2u l=0.13u
xtb_n m   sb  b   vss sg13_lv_nmos w=1u   l=0.13u
xtb_p m   s   b   vdd sg13_lv_pmos w=1.2u l=0.13u
* --- latch input: clocked inverter m -> x = not m, on while ck is high
xl_p1 nl1 m   vdd vdd sg13_lv_pmos w=2u   l=0.13u
xl_p2 x   ckb nl1 vdd sg13_lv_pmos w=2u   l=0.13u
xl_n2 x   ck  nl2 vss sg13_lv_nmos w=1u   l=0.13u
xl_n1 nl2 m   vss vss sg13_lv_nmos w=1u   l=0.13u
* --- output d = not x = m: drives the next phase's sel, the demux and 20 fF of wire
xo_p  d   x   vdd vdd sg13_lv_pmos w=3u   l=0.13u
xo_n  d   x   vss vss sg13_lv_nmos w=1.5u l=0.13u
* --- keeper: clocked inverter d -> x, on while ck is low (weak, 0.3u: it only holds x)
xf_p1 nf1 d   vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xf_p2 x   ck  nf1 vdd sg13_lv_pmos w=0.3u l=0.13u
xf_n2 x   ckb nf2 vss sg13_lv_nmos w=0.3u l=0.13u
xf_n1 nf2 d   vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends dfe_mux
