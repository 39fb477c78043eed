* sr_latch: set-reset latch after the StrongARM (L3).
* Ports: s_n r_n q q_n vdd vss
*   s_n low sets q = 1, r_n low resets q = 0; both high (StrongARM in reset, outputs precharged)
*   holds the last decision through the reset half of the clock. s_n = StrongARM out_p,
*   r_n = out_n: q = 1 means a one. The dfe_mux takes q_n, which falls one NOR after a set.
* Structure: an input inverter on each side, then a cross-coupled NOR latch (active-high s, r).
*   The inverters give the StrongARM two equal loads whatever the stored state: both inverters sit at
*   input high / output low through reset and the common-mode discharge. (The first cut fed the
*   StrongARM straight into a NAND latch; the NAND input next to a conducting stack loads its output
*   more than the one next to an off stack, so the stored state biased the next decision: the slicer
*   repeated q = 1 for a -20 mV input, a hysteresis over 20 mV.)
*   The inverters trip low. For a small input both StrongARM outputs first fall together to about
*   vdd/2 (0.57 V at ss_cold for 3 mV), and only the winner goes on to the rail; an input that
*   tripped near vdd/2 set both sides at once and the latch kept whichever came first.
.subckt sr_latch s_n r_n q q_n vdd vss
* input inverters: NMOS twice the usual ratio, trip near 0.45 V at ss_cold
xis_p s   s_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xis_n s   s_n vss vss sg13_lv_nmos w=1.6u l=0.13u
xir_p r   r_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xir_n r   r_n vss vss sg13_lv_nmos w=1.6u l=0.13u
* q_n = NOR(s, q): the output the mux takes, so both of its edges are on the timed path
* (fall: set, one gate; rise: reset, through q); wide pull-up stack for the rise
xa_p1 na  q   vdd vdd sg13_lv_pmos w=6u l=0.13u
xa_p2 q_n s   na  vdd sg13_lv_pmos w=6u l=0.13u
xa_n1 q_n s   vss vss sg13_lv_nmos w=1.6u l=0.13u
xa_n2 q_n q   vss vss sg13_lv_nmos w=0.8u l=0.13u
* q = NOR(r, q_n): its fall starts the reset path; its rise is off the timed path
xb_p1 nb  q_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xb_p2 q   r   nb  vdd sg13_lv_pmos w=2u l=0.13u
xb_n1 q   r   vss vss sg13_lv_nmos w=1.6u l=0.13u
xb_n2 q   q_n vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends sr_latch
