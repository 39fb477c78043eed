* sr_latch: set-reset latch after the StrongARM's active-low outputs
.subckt sr_latch s_n r_n q q_n vdd vss
* s_n (StrongARM out_p) low sets q = 1, a one, and r_n (out_n) low resets it. Both high, the
* StrongARM in reset, holds the last decision through the reset half of the clock.

* input inverters
* They give the StrongARM two equal loads whatever the stored state, because both sit at input
* high and output low through reset and the common-mode discharge. A latch gate on the StrongARM
* outputs would load them by the stored state and bias the next decision.
* The inverters trip low, near 0.45 V at ss_cold, with the NMOS at twice the usual ratio. For a
* small input both StrongARM outputs first fall together to about vdd/2 before the winner goes on
* to the rail, and an inverter tripping near vdd/2 would set both sides at once.
xis_p s   s_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xis_n s   s_n vss vss sg13_lv_nmos w=1.6u l=0.13u
xir_p r   r_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xir_n r   r_n vss vss sg13_lv_nmos w=1.6u l=0.13u
* q_n = NOR(s, q)
* The mux takes q_n, so both of its edges are on the timed path (fall on set through one gate,
* rise on reset through q). Wide pull-up stack for the rise.
xa_p1 na  q   vdd vdd sg13_lv_pmos w=6u l=0.13u
xa_p2 q_n s   na  vdd sg13_lv_pmos w=6u l=0.13u
xa_n1 q_n s   vss vss sg13_lv_nmos w=1.6u l=0.13u
xa_n2 q_n q   vss vss sg13_lv_nmos w=0.8u l=0.13u
* q = NOR(r, q_n)
* Its fall starts the reset path, and its rise is off the timed path.
xb_p1 nb  q_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xb_p2 q   r   nb  vdd sg13_lv_pmos w=2u l=0.13u
xb_n1 q   r   vss vss sg13_lv_nmos w=1.6u l=0.13u
xb_n2 q   q_n vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends sr_latch
