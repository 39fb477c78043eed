* ctle_stage: one Gm-TIA CTLE stage, no inductor.
* Ports: in_p in_n out_p out_n boost0 boost1 boost2 ibias vdd vss
*   non-inverting: out_p follows in_p
*   boost[2:0]  logic levels (0 / vdd); code 0 = least boost, code 7 = most
*   ibias       50 uA flowing INTO the pin, terminated here in a diode NMOS and mirrored
*
* Signal path, per side: an NMOS and a PMOS input pair, each with split tails and a switched
* RS (rppd) / CS (MIM) bank between its two sources, pull and push their drain currents into
* the input of a resistive-feedback inverter TIA. in_p up -> NMOS pulls more, PMOS pushes less
* out of node a_p -> a_p falls -> the inverter's out_p rises.
* The degenerated Gm is gm / (1 + gm Z/2), Z = RS || 1/(s CS): a zero at 1/(2 pi RS CS) and a
* pole (1 + gm RS/2) times higher. The code raises RS (parallel rppd branches switched OUT) and
* CS (MIM branches switched IN) together, so the boost at 1.2 GHz rises monotonically.
* Gates are AC-coupled (MIM + rhigh) and biased from replicas so that each tail keeps about
* 0.25 V of drain headroom at 1.14 V; coupling corner 1 / (2 pi 600k x 1.05p) = 0.25 MHz.
* Figures from ctle_ac (two stages): boost 0.2 dB (code 0) to 17.7 dB (code 7) at tt;
* 2.99 mA per stage at tt (1.24 mA ss_cold, 6.7 mA ff_hot, the TIA inverters' crowbar current).
.subckt ctle_stage in_p in_n out_p out_n boost0 boost1 boost2 ibias vdd vss

* ---- bias: 50 uA reference -> tails and gate-bias replicas ----
* reference diode; L = 0.5 um on every mirror device for output resistance (tail CLM sets the
* N/P current balance into the TIA, whose error only moves the TIA's common mode)
XMNB    ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1
* 50 uA into the PMOS reference diode
XMN_PB  pb ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XMPB    pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
* NMOS gate bias vbn = Vgs(pair, same current density) + 50 uA x 5 kohm: the replica device is
* the pair's width / 8 at 50 uA (tail 400 uA), sitting 0.25 V above vss like the pair's sources
XMPR    vbn pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
XMNR    vbn vbn snr vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XRBN    snr vss vss rppd w=1u l=19.23u
* PMOS gate bias vbp = vdd - 0.25 V - |Vgs(pair replica, pair width / 8)|
XRBP    vdd spr vss rppd w=1u l=19.23u
XMPRR   vbp vbp spr vdd sg13_lv_pmos w=1.875u l=0.13u ng=1
XMNRS   vbp ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1

* ---- split tails: 8 x 50 uA = 400 uA per device, N and P equal so no DC flows in RF ----
XMTN1   sn_p ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=8
XMTN2   sn_n ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=8
XMTP1   sp_p pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=8
XMTP2   sp_n pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=8

* ---- AC coupling of the four gates: 1.0 pF MIM (25.8 um square) and 600 kohm rhigh
* (0.5 x 220 um) to the replica bias; 1 pF is large against the pair's gate capacitance
XCGN_P  in_p gn_p cap_cmim w=25.8u l=25.8u
XRGN_P  vbn gn_p vss rhigh w=0.5u l=220u
XCGN_N  in_n gn_n cap_cmim w=25.8u l=25.8u
XRGN_N  vbn gn_n vss rhigh w=0.5u l=220u
XCGP_P  in_p gp_p cap_cmim w=25.8u l=25.8u
XRGP_P  vbp gp_p vss rhigh w=0.5u l=220u
XCGP_N  in_n gp_n cap_cmim w=25.8u l=25.8u
XRGP_N  vbp gp_n vss rhigh w=0.5u l=220u

* ---- input pairs: narrow on purpose (Vov about 0.3 V) so gm stays modest and the pair is
* linear over the line's +-450 mV; gm RS/2 is made up by the large RS. PMOS 2.5 x NMOS width.
XMN1    a_p gn_p sn_p vss sg13_lv_nmos w=6u l=0.13u ng=2
XMN2    a_n gn_n sn_n vss sg13_lv_nmos w=6u l=0.13u ng=2
XMP1    a_p gp_p sp_p vdd sg13_lv_pmos w=15u l=0.13u ng=3
XMP2    a_n gp_n sp_n vdd sg13_lv_pmos w=15u l=0.13u ng=3

* ---- code inverters (bNn = not boostN) for the switches that act on a 0 ----
XI0N    b0n boost0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI0P    b0n boost0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI1N    b1n boost1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1P    b1n boost1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2N    b2n boost2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI2P    b2n boost2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* ---- NMOS pair degeneration bank, between sn_p and sn_n (DC level 0.25 V) ----
* Every branch is split in two halves with its switch in the middle, at the AC virtual ground,
* so switch parasitics load both sides alike. NMOS switches: 0.95 V of gate drive at 0.25 V.
* fixed RS0 = 2.4 kohm (2 x 1.2k): the whole RS at code 7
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

* ---- PMOS pair degeneration bank, between sp_p and sp_n (DC level vdd - 0.25 V) ----
* Same values; PMOS switches (twice the NMOS width for equal Ron), so the polarity of the
* gate drive flips: R switches take boostN directly, C switches take bNn.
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

* ---- TIA per side: inverter with 500 ohm rppd feedback (2 x 3.85 um) ----
* 40/80 um inverter: wide so that its gm keeps the transimpedance near RF and node a
* low-impedance even at ss_cold, where mid-rail devices are weakest (F2); 24/48 um lost
* 4.3 dB of plateau gain from tt to ss_cold, 40/80 um loses 1.8 dB (ctle_ac, scratch runs).
* Its DC point is the trip point (~0.6 V); the next stage and bus_couple are AC-coupled.
XTN_P   out_p a_p vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XTP_P   out_p a_p vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
XRF_P   a_p out_p vss rppd w=2u l=3.85u
XTN_N   out_n a_n vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XTP_N   out_n a_n vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
XRF_N   a_n out_n vss rppd w=2u l=3.85u
.ends ctle_stage
