* A cut-down extracted slicer pair for tests/test_lane_bench.py: one DAC sink, switch, code
* inverter and MIM, the dividers on the threshold nets, a StrongARM device and three wires.
.subckt slicer_pair in_p in_n ck sel frc_en frc_sel cp0 cp1 cp2 cp3 cp4 cp5 cp6 cm0 cm1 cm2 cm3 cm4 cm5 cm6 d iunit vdd vss
X1 tp_p vss vss rppd l=82.585u w=1u b=0
X2 tp_p vdd vss rppd l=25.165u w=1u b=0
X3 tp_p tp_n cap_cmim l=15u w=15u
X4 vss iunit xdp_s0 vss sg13_lv_nmos w=0.5u l=4u m=1
X5 xdp_s0 xdp_c0h tp_n vss sg13_lv_nmos w=0.3u l=0.13u m=1
X6 xdp_c0h cp0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
X10 op_p in_p xsap_cs vss sg13_lv_nmos w=1u l=0.13u m=4
X33 vss vss vss vss sg13_lv_nmos w=0.5u l=4u m=36
Cw1 tp_p vss 6.1e-14
Cw2 ck xdp_c0h 3.4e-18
Cw3 tm_p tm_n 1e-16
.ends slicer_pair
