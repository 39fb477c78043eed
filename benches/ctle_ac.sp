* ctle_ac: boost of the two-stage CTLE at every code, loaded as in the lane
.include ../circuits/ctle.sp
* One ctle copy per boost code, each loaded by bus_couple and the bus's 350 fF a side (twelve
* clocked StrongARMs and 80 fF of wire). The boost is the gain at 1.2 GHz over the gain at the
* 10 MHz plateau, which stands for DC because the stages are AC-coupled with corners well under
* 1 MHz.

VDD vdd 0 {vdd}
* code 7 has its own supply, for its current
VDD7 vdd7 0 {vdd}
* 1 V differential, 0.6 V common mode, through the terminated line's 25 ohm (rx_term's 50 ohm a
* side beside the 50 ohm line); each copy has its own resistors so that no copy loads another
VIP in_p cm dc 0 ac 0.5
VIN in_n cm dc 0 ac -0.5
VCM cm 0 0.6

* code 0
IB1_0 vdd ib1_0 50u
IB2_0 vdd ib2_0 50u
RSP0 in_p t0_p 25
RSN0 in_n t0_n 25
XCTLE0 t0_p t0_n o0_p o0_n 0 0 0 0 ib1_0 ib2_0 vdd 0 ctle
XBUS0 o0_p o0_n s0_p s0_n vdd 0 bus_couple
CL0_P s0_p 0 350f
CL0_N s0_n 0 350f

* code 1
IB1_1 vdd ib1_1 50u
IB2_1 vdd ib2_1 50u
RSP1 in_p t1_p 25
RSN1 in_n t1_n 25
XCTLE1 t1_p t1_n o1_p o1_n vdd 0 0 0 ib1_1 ib2_1 vdd 0 ctle
XBUS1 o1_p o1_n s1_p s1_n vdd 0 bus_couple
CL1_P s1_p 0 350f
CL1_N s1_n 0 350f

* code 2
IB1_2 vdd ib1_2 50u
IB2_2 vdd ib2_2 50u
RSP2 in_p t2_p 25
RSN2 in_n t2_n 25
XCTLE2 t2_p t2_n o2_p o2_n 0 vdd 0 0 ib1_2 ib2_2 vdd 0 ctle
XBUS2 o2_p o2_n s2_p s2_n vdd 0 bus_couple
CL2_P s2_p 0 350f
CL2_N s2_n 0 350f

* code 3
IB1_3 vdd ib1_3 50u
IB2_3 vdd ib2_3 50u
RSP3 in_p t3_p 25
RSN3 in_n t3_n 25
XCTLE3 t3_p t3_n o3_p o3_n vdd vdd 0 0 ib1_3 ib2_3 vdd 0 ctle
XBUS3 o3_p o3_n s3_p s3_n vdd 0 bus_couple
CL3_P s3_p 0 350f
CL3_N s3_n 0 350f

* code 4
IB1_4 vdd ib1_4 50u
IB2_4 vdd ib2_4 50u
RSP4 in_p t4_p 25
RSN4 in_n t4_n 25
XCTLE4 t4_p t4_n o4_p o4_n 0 0 vdd 0 ib1_4 ib2_4 vdd 0 ctle
XBUS4 o4_p o4_n s4_p s4_n vdd 0 bus_couple
CL4_P s4_p 0 350f
CL4_N s4_n 0 350f

* code 5
IB1_5 vdd ib1_5 50u
IB2_5 vdd ib2_5 50u
RSP5 in_p t5_p 25
RSN5 in_n t5_n 25
XCTLE5 t5_p t5_n o5_p o5_n vdd 0 vdd 0 ib1_5 ib2_5 vdd 0 ctle
XBUS5 o5_p o5_n s5_p s5_n vdd 0 bus_couple
CL5_P s5_p 0 350f
CL5_N s5_n 0 350f

* code 6
IB1_6 vdd ib1_6 50u
IB2_6 vdd ib2_6 50u
RSP6 in_p t6_p 25
RSN6 in_n t6_n 25
XCTLE6 t6_p t6_n o6_p o6_n 0 vdd vdd 0 ib1_6 ib2_6 vdd 0 ctle
XBUS6 o6_p o6_n s6_p s6_n vdd 0 bus_couple
CL6_P s6_p 0 350f
CL6_N s6_n 0 350f

* code 7
IB1_7 vdd7 ib1_7 50u
IB2_7 vdd7 ib2_7 50u
RSP7 in_p t7_p 25
RSN7 in_n t7_n 25
XCTLE7 t7_p t7_n o7_p o7_n vdd7 vdd7 vdd7 0 ib1_7 ib2_7 vdd7 0 ctle
XBUS7 o7_p o7_n s7_p s7_n vdd 0 bus_couple
CL7_P s7_p 0 350f
CL7_N s7_n 0 350f

.control
op
let i7 = -i(vdd7)*1e3/2
echo "stage_current_ma = $&i7"
ac dec 40 1e4 1e10
let g0 = db(v(o0_p)-v(o0_n))
meas ac m_pl0 find g0 at=10e6
meas ac m_hf0 find g0 at=1.2e9
let b0 = m_hf0 - m_pl0
echo "boost_c0_db = $&b0"
let g1 = db(v(o1_p)-v(o1_n))
meas ac m_pl1 find g1 at=10e6
meas ac m_hf1 find g1 at=1.2e9
let b1 = m_hf1 - m_pl1
echo "boost_c1_db = $&b1"
let g2 = db(v(o2_p)-v(o2_n))
meas ac m_pl2 find g2 at=10e6
meas ac m_hf2 find g2 at=1.2e9
let b2 = m_hf2 - m_pl2
echo "boost_c2_db = $&b2"
let g3 = db(v(o3_p)-v(o3_n))
meas ac m_pl3 find g3 at=10e6
meas ac m_hf3 find g3 at=1.2e9
let b3 = m_hf3 - m_pl3
echo "boost_c3_db = $&b3"
let g4 = db(v(o4_p)-v(o4_n))
meas ac m_pl4 find g4 at=10e6
meas ac m_hf4 find g4 at=1.2e9
let b4 = m_hf4 - m_pl4
echo "boost_c4_db = $&b4"
let g5 = db(v(o5_p)-v(o5_n))
meas ac m_pl5 find g5 at=10e6
meas ac m_hf5 find g5 at=1.2e9
let b5 = m_hf5 - m_pl5
echo "boost_c5_db = $&b5"
let g6 = db(v(o6_p)-v(o6_n))
meas ac m_pl6 find g6 at=10e6
meas ac m_hf6 find g6 at=1.2e9
let b6 = m_hf6 - m_pl6
echo "boost_c6_db = $&b6"
let g7 = db(v(o7_p)-v(o7_n))
meas ac m_pl7 find g7 at=10e6
meas ac m_hf7 find g7 at=1.2e9
let b7 = m_hf7 - m_pl7
echo "boost_c7_db = $&b7"
echo "boost_top_db = $&b7"
echo "boost_low_db = $&b0"
echo "plateau_top_db = $&m_pl7"
echo "plateau_low_db = $&m_pl0"
let s7 = db(v(s7_p)-v(s7_n))
meas ac m_bus7 find s7 at=1.2e9
let bl = m_hf7 - m_bus7
echo "bus_loss_db = $&bl"
meas ac m_pk7 max g7
let dg7 = deriv(g7)
meas ac m_fpk7 when dg7=0 fall=last
let fpk = m_fpk7/1e9
let glim = m_pl7 - 3
meas ac m_hp7 when g7=glim rise=1
let fhp = m_hp7/1e6
echo "hp_corner_mhz = $&fhp"
echo "peak_gain_db = $&m_pk7"
echo "peak_freq_ghz = $&fpk"
.endc
.end
