* lane_front: level. Pads to the slicer bus: the termination with its calibration short, the bias
* (reference mirror, CTLE bias currents, DAC unit), the two-stage CTLE, the AC coupling onto the slicer
* bus and the bus's wire estimate. Ports: the pads, the 50 uA reference current (flowing in), the boost
* code, cal_short, the slicer bus, the DAC unit bias (to every slicer_dac), the supply.
.subckt lane_front pad_p pad_n iref boost0 boost1 boost2 cal_short sbus_p sbus_n iunit vdd vss

* 100 ohm termination at the pads, with the calibration short
xterm pad_p pad_n cal_short vdd vss rx_term
* bias: reference mirror, the CTLE stages' bias currents and the DAC unit
xbias iref ib1 ib2 iunit vdd vss lane_bias
* two-stage CTLE, one boost code
xctle pad_p pad_n co_p co_n boost0 boost1 boost2 ib1 ib2 vdd vss ctle
* AC coupling onto the slicer bus at the slicers' common mode (F7)
xbus co_p co_n sbus_p sbus_n vdd vss bus_couple
* wire estimate: the slicer bus to nine slicers (and three dummies), 80 fF per side
Cw_sbus_p sbus_p vss 80f
Cw_sbus_n sbus_n vss 80f
.ends lane_front
