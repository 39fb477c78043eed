* rx_term: 100 ohm differential termination
.subckt rx_term pad_p pad_n vdd vss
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
.ends rx_term
