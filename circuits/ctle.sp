* ctle: two ctle_stage in series on one boost code (code 7 = most boost)
* ctle_stage is not included here, because the decks supply every leaf cell.
.subckt ctle in_p in_n out_p out_n boost0 boost1 boost2 cal ib1 ib2 vdd vss
X1 in_p in_n m_p m_n boost0 boost1 boost2 cal ib1 vdd vss ctle_stage
* stage-to-stage route, about 100 um of M3 a side
CW_P m_p vss 20f
CW_N m_n vss 20f
X2 m_p m_n out_p out_n boost0 boost1 boost2 vss ib2 vdd vss ctle_stage
.ends ctle
