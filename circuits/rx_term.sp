* rx_term: 100 ohm differential termination with a calibration short
.subckt rx_term pad_p pad_n cal_short vdd vss
* The pads sit behind the board's 100 nF coupling capacitors.

* 2 x 50 ohm
* rppd 10 um wide and 1.65 um long, 0.165 sq x 260 ohm plus the contact heads, 50 ohm at tt. The
* width keeps its tolerance a small share of the 50 ohm.
XRT_P pad_p ctap vss rppd w=10u l=1.65u
XRT_N pad_n ctap vss rppd w=10u l=1.65u

* centre tap at vdd/2
* The first CTLE stage is AC-coupled but still needs a defined common mode. Two equal 16 kohm rppd
* (1 um x 61.5 um) set the ratio by matching. The divider is the only static current, 1.2 V over
* 32 kohm at tt, under the 50 uA budget.
XRD_T vdd ctap vss rppd w=1u l=61.5u
XRD_B ctap vss vss rppd w=1u l=61.5u
* tap decoupling
* 2 x 2.4 pF MIM (40 x 40 um each), 33 ohm at 1 GHz against the 8 kohm divider, makes the tap a
* common-mode ground for the line.
XCD1 ctap vss cap_cmim w=40u l=40u
XCD2 ctap vss cap_cmim w=40u l=40u

* cal_short
* A transmission gate across the pads, 1 = short them for the offset trim. It is small on purpose,
* because it only has to null an idle line (the SoC holds the transmitter in electrical idle during
* trim) and its off state must not load the line. Closed, it leaves 0.95 of a residual differential
* input at the bus (cal_short_gain, model bench at tt, runs/model_steps_tt.txt), so trim relies on
* the idle line.
XSW_N pad_p cal_short pad_n vss sg13_lv_nmos w=4u l=0.13u ng=1
XSW_P pad_p cal_n pad_n vdd sg13_lv_pmos w=8u l=0.13u ng=2
* local inverter for the PMOS gate
XIN_N cal_n cal_short vss vss sg13_lv_nmos w=0.5u l=0.13u
XIN_P cal_n cal_short vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends rx_term
