* dfe_mux: loop-unrolled DFE select and output latch for one phase
.subckt dfe_mux a b sel frc_en frc_sel ck d vdd vss
* d follows not ((frc_en ? frc_sel : sel) ? a : b) while ck is high and holds while ck is low, so
* a later decision cannot ripple into this bit before it is retimed. a and b are the q_n of the
* +h1 and -h1 slicers' SR latches, so d = 1 for a one. sel is the previous phase's d, and
* frc_en/frc_sel (static, from the logic) force the selection during trim. Static CMOS with
* minimum-length devices and no precharged or floating node.

* clock complement for the keeper
xcki  ckb ck  vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xckn  ckb ck  vss vss sg13_lv_nmos w=0.6u l=0.13u
* frc_en complement (static)
xfei  feb frc_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfen  feb frc_en vss vss sg13_lv_nmos w=0.3u l=0.13u
* sb = not(frc_en.frc_sel + feb.sel): AOI22, sel on the output-side devices for speed
xs_p1 ns1 frc_en vdd vdd sg13_lv_pmos w=2u l=0.13u
xs_p2 ns1 frc_sel vdd vdd sg13_lv_pmos w=2u l=0.13u
xs_p3 sb  feb    ns1 vdd sg13_lv_pmos w=2u l=0.13u
xs_p4 sb  sel    ns1 vdd sg13_lv_pmos w=2u l=0.13u
xs_n1 sb  frc_sel ns2 vss sg13_lv_nmos w=1u l=0.13u
xs_n2 ns2 frc_en vss vss sg13_lv_nmos w=1u l=0.13u
xs_n3 sb  sel    ns3 vss sg13_lv_nmos w=1u l=0.13u
xs_n4 ns3 feb    vss vss sg13_lv_nmos w=1u l=0.13u
* s = not sb
xsi_p s sb vdd vdd sg13_lv_pmos w=2u l=0.13u
xsi_n s sb vss vss sg13_lv_nmos w=1u l=0.13u
* enable of a: ean = not(ck.s), ea = ck.s
* ck rises some 400 ps before a decision, so its enable is off the timed path. sel -> d while ck
* is high takes about 300 ps at ss_cold, under the 1 UI that the loop allows.
xea_p1 ean ck  vdd vdd sg13_lv_pmos w=1u l=0.13u
xea_p2 ean s   vdd vdd sg13_lv_pmos w=1u l=0.13u
xea_n1 ean ck  nea vss sg13_lv_nmos w=1u l=0.13u
xea_n2 nea s   vss vss sg13_lv_nmos w=1u l=0.13u
xeai_p ea  ean vdd vdd sg13_lv_pmos w=2u l=0.13u
xeai_n ea  ean vss vss sg13_lv_nmos w=1u l=0.13u
* enable of b: ebn = not(ck.sb), eb = ck.sb
xeb_p1 ebn ck  vdd vdd sg13_lv_pmos w=1u l=0.13u
xeb_p2 ebn sb  vdd vdd sg13_lv_pmos w=1u l=0.13u
xeb_n1 ebn ck  neb vss sg13_lv_nmos w=1u l=0.13u
xeb_n2 neb sb  vss vss sg13_lv_nmos w=1u l=0.13u
xebi_p eb  ebn vdd vdd sg13_lv_pmos w=2u l=0.13u
xebi_n eb  ebn vss vss sg13_lv_nmos w=1u l=0.13u
* tristate inverters onto d
* One gate from the latch's q_n to d, because the decision of a +-3 mV input reaches the latch late
* at ss_cold and leaves no time for more. 5u/2.5u for d's 20 fF wire, the next phase's select and
* the retimer.
xta_p1 na1 a   vdd vdd sg13_lv_pmos w=5u   l=0.13u
xta_p2 d   ean na1 vdd sg13_lv_pmos w=5u   l=0.13u
xta_n2 d   ea  na2 vss sg13_lv_nmos w=2.5u l=0.13u
xta_n1 na2 a   vss vss sg13_lv_nmos w=2.5u l=0.13u
xtb_p1 nb1 b   vdd vdd sg13_lv_pmos w=5u   l=0.13u
xtb_p2 d   ebn nb1 vdd sg13_lv_pmos w=5u   l=0.13u
xtb_n2 d   eb  nb2 vss sg13_lv_nmos w=2.5u l=0.13u
xtb_n1 nb2 b   vss vss sg13_lv_nmos w=2.5u l=0.13u
* keeper: d -> db, then a clocked inverter back onto d while ck is low (weak, it only holds d)
xk_p  db  d   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xk_n  db  d   vss vss sg13_lv_nmos w=0.3u l=0.13u
xf_p1 nf1 db  vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xf_p2 d   ck  nf1 vdd sg13_lv_pmos w=0.4u l=0.13u
xf_n2 d   ckb nf2 vss sg13_lv_nmos w=0.4u l=0.13u
xf_n1 nf2 db  vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends dfe_mux
