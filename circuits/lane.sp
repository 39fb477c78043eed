* lane: pads to the demux outputs, one anirx lane
.subckt lane pad_p pad_n ck0 ck1 ck2 ck3 iref boost0 boost1 boost2 cal_short frc_en frc_sel
+ cp0_0 cp0_1 cp0_2 cp0_3 cp0_4 cp0_5 cp0_6 cm0_0 cm0_1 cm0_2 cm0_3 cm0_4 cm0_5 cm0_6 cp1_0
+ cp1_1 cp1_2 cp1_3 cp1_4 cp1_5 cp1_6 cm1_0 cm1_1 cm1_2 cm1_3 cm1_4 cm1_5 cm1_6 cp2_0 cp2_1
+ cp2_2 cp2_3 cp2_4 cp2_5 cp2_6 cm2_0 cm2_1 cm2_2 cm2_3 cm2_4 cm2_5 cm2_6 cp3_0 cp3_1 cp3_2
+ cp3_3 cp3_4 cp3_5 cp3_6 cm3_0 cm3_1 cm3_2 cm3_3 cm3_4 cm3_5 cm3_6 ce0 ce1 ce2 ce3 ce4 ce5 ce6
+ q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clk300 vdd vss

* front end, pads to the slicer bus
xfront pad_p pad_n iref boost0 boost1 boost2 cal_short sbus_p sbus_n iunit vdd vss lane_front
* core, slicer bus to the demux outputs
xcore sbus_p sbus_n ck0 ck1 ck2 ck3 frc_en frc_sel cp0_0 cp0_1 cp0_2 cp0_3 cp0_4 cp0_5 cp0_6
+ cm0_0 cm0_1 cm0_2 cm0_3 cm0_4 cm0_5 cm0_6 cp1_0 cp1_1 cp1_2 cp1_3 cp1_4 cp1_5 cp1_6 cm1_0
+ cm1_1 cm1_2 cm1_3 cm1_4 cm1_5 cm1_6 cp2_0 cp2_1 cp2_2 cp2_3 cp2_4 cp2_5 cp2_6 cm2_0 cm2_1
+ cm2_2 cm2_3 cm2_4 cm2_5 cm2_6 cp3_0 cp3_1 cp3_2 cp3_3 cp3_4 cp3_5 cp3_6 cm3_0 cm3_1 cm3_2
+ cm3_3 cm3_4 cm3_5 cm3_6 ce0 ce1 ce2 ce3 ce4 ce5 ce6 q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clk300
+ iunit vdd vss lane_core
.ends lane
