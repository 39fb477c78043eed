* lane_front: pads to the slicer bus
.subckt lane_front pad_p pad_n iref boost0 boost1 boost2 cal_short sbus_p sbus_n iunit vdd vss

* termination
xterm pad_p pad_n vdd vss rx_term
* bias, 50 uA reference flowing in
xbias iref ib1 ib2 iunit vdd vss lane_bias
* two-stage CTLE, its input shorted for the offset trim while cal_short = 1
xctle pad_p pad_n co_p co_n boost0 boost1 boost2 cal_short ib1 ib2 vdd vss ctle
* AC coupling onto the slicer bus, at the StrongARMs' input common mode
xbus co_p co_n sbus_p sbus_n vdd vss bus_couple
* slicer bus wire estimate, nine slicers and three dummies
Cw_sbus_p sbus_p vss 80f
Cw_sbus_n sbus_n vss 80f
.ends lane_front
