* ctle (level): two ctle_stage in series, one boost code for both.
* Ports: in_p in_n out_p out_n boost0 boost1 boost2 ib1 ib2 vdd vss
*   in   from rx_term (pads); out to bus_couple
*   boost[2:0] logic levels, code 0 = least boost, code 7 = most (both stages)
*   ib1, ib2   50 uA each, flowing into the pins (one per stage)
* The leaf ctle_stage comes from circuits/ctle_stage.sp (signoff supplies the cells).
.subckt ctle in_p in_n out_p out_n boost0 boost1 boost2 ib1 ib2 vdd vss
X1 in_p in_n m_p m_n boost0 boost1 boost2 ib1 vdd vss ctle_stage
* wire estimate: stage-to-stage route, about 100 um of M3 a side, 20 fF
CW_P m_p vss 20f
CW_N m_n vss 20f
X2 m_p m_n out_p out_n boost0 boost1 boost2 ib2 vdd vss ctle_stage
.ends ctle
