* ctle_stage: one Gm-TIA CTLE stage without inductor, non-inverting
.subckt ctle_stage in_p in_n out_p out_n boost0 boost1 boost2 cal ibias vdd vss

* bias
* 50 uA flows into ibias and ends in the reference diode. Every mirror device has L = 0.5 um for
* output resistance, because tail CLM sets the N/P current balance into the TIA (its error only
* moves the TIA's common mode).
XMNB    ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1
* 50 uA into the PMOS reference diode
XMN_PB  pb ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XMPB    pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
* vbn = Vgs(pair) + 50 uA x 5 kohm. The replica is the pair's width / 8 at 50 uA (tail 400 uA),
* so it runs at the pair's current density and sits 0.25 V above vss like the pair's sources.
XMPR    vbn pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
XMNR    vbn vbn snr vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XRBN    snr vss vss rppd w=1u l=19.23u
* vbp = vdd - 0.25 V - |Vgs(pair replica, pair width / 8)|
XRBP    vdd spr vss rppd w=1u l=19.23u
XMPRR   vbp vbp spr vdd sg13_lv_pmos w=1.875u l=0.13u ng=1
XMNRS   vbp ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1

* split tails
* 8 x 50 uA = 400 uA per device, N and P equal so that no DC flows in RF
XMTN1   sn_p ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=8
XMTN2   sn_n ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=8
XMTP1   sp_p pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=8
XMTP2   sp_n pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=8

* gate coupling
* 1.0 pF MIM (25.8 um square), large against the pair's gate, and 600 kohm rhigh (0.5 x 220 um)
* to the replica bias. The replicas leave each tail about 0.25 V of drain headroom at 1.14 V.
* Coupling corner 1 / (2 pi 600k x 1.05p) = 0.25 MHz.
XCGN_P  in_p cn_p cap_cmim w=25.8u l=25.8u
XRGN_P  vbn gn_p vss rhigh w=0.5u l=220u
XCGN_N  in_n cn_n cap_cmim w=25.8u l=25.8u
XRGN_N  vbn gn_n vss rhigh w=0.5u l=220u
XCGP_P  in_p cp_p cap_cmim w=25.8u l=25.8u
XRGP_P  vbp gp_p vss rhigh w=0.5u l=220u
XCGP_N  in_n cp_n cap_cmim w=25.8u l=25.8u
XRGP_N  vbp gp_n vss rhigh w=0.5u l=220u

* input short for the offset trim
* cal = 1 opens a series switch between each coupling cap and its gate and shorts the two gates of
* each pair, so the pairs see no differential input while the line stays live. A short across the
* pads would need well under 1 ohm against the line's 50 ohm. Here only the open switch's
* capacitance reaches the gates, and the short holds them with a few hundred ohm, so about 0.07 %
* of the line reaches the slicer bus (cal_short_gain, lane and model benches). The switches sit at
* the gates' bias, near 1 V for the NMOS pair (PMOS switches) and near 0.25 V for the PMOS pair
* (NMOS switches), so each has about 0.9 V of drive. Closed, a series switch is 200 to 320 ohm over
* the corners. The switches of both stages cost about 4 % of h0 and 20 ps of delay at tt. The
* second stage ties cal low.
XSWN_P  cn_p cal gn_p vdd sg13_lv_pmos w=12u l=0.13u ng=2
XSWN_N  cn_n cal gn_n vdd sg13_lv_pmos w=12u l=0.13u ng=2
XSWP_P  cp_p cal_n gp_p vss sg13_lv_nmos w=6u l=0.13u ng=2
XSWP_N  cp_n cal_n gp_n vss sg13_lv_nmos w=6u l=0.13u ng=2
* wire estimate across each open switch, its two M1 leads side by side
CFN_P   cn_p gn_p 1f
CFN_N   cn_n gn_n 1f
CFP_P   cp_p gp_p 1f
CFP_N   cp_n gp_n 1f
* gate shorts, 300 to 480 ohm
XSHN    gn_p cal_n gn_n vdd sg13_lv_pmos w=8u l=0.13u ng=2
XSHP    gp_p cal gp_n vss sg13_lv_nmos w=4u l=0.13u ng=1
XICN    cal_n cal vss vss sg13_lv_nmos w=0.5u l=0.13u
XICP    cal_n cal vdd vdd sg13_lv_pmos w=1u l=0.13u

* input pairs
* Narrow on purpose (Vov about 0.3 V), so gm stays modest and the pair is linear over the line's
* +-450 mV. The large RS makes up gm RS/2. PMOS 2.5 x NMOS width. Both pairs feed node a of the
* TIA: in_p up pulls a_p down, so out_p rises.
XMN1    a_p gn_p sn_p vss sg13_lv_nmos w=6u l=0.13u ng=2
XMN2    a_n gn_n sn_n vss sg13_lv_nmos w=6u l=0.13u ng=2
XMP1    a_p gp_p sp_p vdd sg13_lv_pmos w=15u l=0.13u ng=3
XMP2    a_n gp_n sp_n vdd sg13_lv_pmos w=15u l=0.13u ng=3

* code inverters (bNn = not boostN)
XI0N    b0n boost0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI0P    b0n boost0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI1N    b1n boost1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1P    b1n boost1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2N    b2n boost2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI2P    b2n boost2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* NMOS degeneration bank, sn_p to sn_n at 0.25 V
* The degenerated Gm is gm / (1 + gm Z/2) with Z = RS || 1/(s CS), a zero at 1/(2 pi RS CS) and a
* pole (1 + gm RS/2) times higher. A higher code switches rppd branches out and MIM branches in, so
* RS and CS rise together and the boost at 1.2 GHz rises monotonically (0.3 dB at code 0 to 17.8 dB
* at code 7 for two stages at tt, sign-off run of df6d10f in runs/signoff/anirx). Each branch is
* split in halves with its switch in the middle, at the AC virtual ground, so switch parasitics load
* both sides alike. The NMOS switches have 0.95 V of gate drive at 0.25 V.
* fixed RS0 = 2.4 kohm (2 x 1.2k), the whole RS at code 7
XRN0A   sn_p rn0 vss rppd w=1u l=4.62u
XRN0B   rn0 sn_n vss rppd w=1u l=4.62u
* bit 0: 6 kohm branch in parallel while boost0 = 0; 60 fF (2 x 120 fF in series) while boost0 = 1
XRNR0A  sn_p rnr0a vss rppd w=1u l=11.54u
XSNR0   rnr0a b0n rnr0b vss sg13_lv_nmos w=2u l=0.13u
XRNR0B  rnr0b sn_n vss rppd w=1u l=11.54u
XCNC0A  sn_p cnc0a cap_cmim w=8.94u l=8.94u
XSNC0   cnc0a boost0 cnc0b vss sg13_lv_nmos w=4u l=0.13u
XCNC0B  cnc0b sn_n cap_cmim w=8.94u l=8.94u
* 100 kohm rhigh bleeders give the switched-cap middle nodes a DC level (else they float to a
* rail and the switch never turns on); 200k across the 2.4k RS is about 1 %
XBNC0A  sn_p cnc0a vss rhigh w=0.5u l=36.8u
XBNC0B  cnc0b sn_n vss rhigh w=0.5u l=36.8u
* bit 1: 3 kohm / 120 fF (2 x 240 fF); switches twice as wide
XRNR1A  sn_p rnr1a vss rppd w=1u l=5.77u
XSNR1   rnr1a b1n rnr1b vss sg13_lv_nmos w=4u l=0.13u
XRNR1B  rnr1b sn_n vss rppd w=1u l=5.77u
XCNC1A  sn_p cnc1a cap_cmim w=12.65u l=12.65u
XSNC1   cnc1a boost1 cnc1b vss sg13_lv_nmos w=8u l=0.13u
XCNC1B  cnc1b sn_n cap_cmim w=12.65u l=12.65u
XBNC1A  sn_p cnc1a vss rhigh w=0.5u l=36.8u
XBNC1B  cnc1b sn_n vss rhigh w=0.5u l=36.8u
* bit 2: 1.5 kohm / 240 fF (2 x 480 fF)
XRNR2A  sn_p rnr2a vss rppd w=1u l=2.88u
XSNR2   rnr2a b2n rnr2b vss sg13_lv_nmos w=8u l=0.13u
XRNR2B  rnr2b sn_n vss rppd w=1u l=2.88u
XCNC2A  sn_p cnc2a cap_cmim w=17.89u l=17.89u
XSNC2   cnc2a boost2 cnc2b vss sg13_lv_nmos w=16u l=0.13u
XCNC2B  cnc2b sn_n cap_cmim w=17.89u l=17.89u
XBNC2A  sn_p cnc2a vss rhigh w=0.5u l=36.8u
XBNC2B  cnc2b sn_n vss rhigh w=0.5u l=36.8u

* PMOS degeneration bank, sp_p to sp_n at vdd - 0.25 V
* Same values. The PMOS switches are twice the NMOS width for equal Ron, and their gate drive
* flips: R switches take boostN directly, C switches take bNn.
XRP0A   sp_p rp0 vss rppd w=1u l=4.62u
XRP0B   rp0 sp_n vss rppd w=1u l=4.62u
* bit 0
XRPR0A  sp_p rpr0a vss rppd w=1u l=11.54u
XSPR0   rpr0a boost0 rpr0b vdd sg13_lv_pmos w=4u l=0.13u
XRPR0B  rpr0b sp_n vss rppd w=1u l=11.54u
XCPC0A  sp_p cpc0a cap_cmim w=8.94u l=8.94u
XSPC0   cpc0a b0n cpc0b vdd sg13_lv_pmos w=8u l=0.13u
XCPC0B  cpc0b sp_n cap_cmim w=8.94u l=8.94u
XBPC0A  sp_p cpc0a vss rhigh w=0.5u l=36.8u
XBPC0B  cpc0b sp_n vss rhigh w=0.5u l=36.8u
* bit 1
XRPR1A  sp_p rpr1a vss rppd w=1u l=5.77u
XSPR1   rpr1a boost1 rpr1b vdd sg13_lv_pmos w=8u l=0.13u
XRPR1B  rpr1b sp_n vss rppd w=1u l=5.77u
XCPC1A  sp_p cpc1a cap_cmim w=12.65u l=12.65u
XSPC1   cpc1a b1n cpc1b vdd sg13_lv_pmos w=16u l=0.13u
XCPC1B  cpc1b sp_n cap_cmim w=12.65u l=12.65u
XBPC1A  sp_p cpc1a vss rhigh w=0.5u l=36.8u
XBPC1B  cpc1b sp_n vss rhigh w=0.5u l=36.8u
* bit 2
XRPR2A  sp_p rpr2a vss rppd w=1u l=2.88u
XSPR2   rpr2a boost2 rpr2b vdd sg13_lv_pmos w=16u l=0.13u
XRPR2B  rpr2b sp_n vss rppd w=1u l=2.88u
XCPC2A  sp_p cpc2a cap_cmim w=17.89u l=17.89u
XSPC2   cpc2a b2n cpc2b vdd sg13_lv_pmos w=32u l=0.13u
XCPC2B  cpc2b sp_n cap_cmim w=17.89u l=17.89u
XBPC2A  sp_p cpc2a vss rhigh w=0.5u l=36.8u
XBPC2B  cpc2b sp_n vss rhigh w=0.5u l=36.8u

* TIA per side
* Inverter with 500 ohm rppd feedback (2 x 3.85 um). 40/80 um keeps the transimpedance near RF and
* node a low-impedance even at ss_cold, where mid-rail devices are weakest. The DC point is the
* trip point (~0.6 V), and the next stage and bus_couple are AC-coupled. The inverters' crowbar
* current sets the stage's 2.99 mA at tt (1.24 mA ss_cold, 6.7 mA ff_hot, ctle_ac in
* runs/benches_quick.txt).
XTN_P   out_p a_p vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XTP_P   out_p a_p vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
XRF_P   a_p out_p vss rppd w=2u l=3.85u
XTN_N   out_n a_n vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XTP_N   out_n a_n vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
XRF_N   a_n out_n vss rppd w=2u l=3.85u
.ends ctle_stage
