* slicer_pair: one phase of the loop-unrolled one-tap DFE
.subckt slicer_pair in_p in_n ck sel frc_en frc_sel cp0 cp1 cp2 cp3 cp4 cp5 cp6
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 d iunit vdd vss
* The +h1 slicer (code cp) is used after a one and the -h1 slicer (code cm) after a zero. dfe_mux
* takes the +h1 decision when sel, the previous phase's d, is 1 and latches it on ck. Its current
* is mostly the two DACs' ~125 uA each (static), plus the StrongARMs, latches and mux at 600 MHz.

* +h1 slicer
xsap in_p in_n ck op_p op_n tp_p tp_n vdd vss strongarm
xlp  op_p op_n qp qpb vdd vss sr_latch
xdp  cp0 cp1 cp2 cp3 cp4 cp5 cp6 tp_p tp_n iunit vdd vss slicer_dac k=1
* -h1 slicer
xsam in_p in_n ck om_p om_n tm_p tm_n vdd vss strongarm
xlm  om_p om_n qm qmb vdd vss sr_latch
xdm  cm0 cm1 cm2 cm3 cm4 cm5 cm6 tm_p tm_n iunit vdd vss slicer_dac k=1
* select and output latch
xmx  qpb qmb sel frc_en frc_sel ck d vdd vss dfe_mux
.ends slicer_pair
