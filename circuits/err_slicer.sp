* err_slicer: phase 0's error slicer for the SS-LMS level search
.subckt err_slicer in_p in_n ck ce0 ce1 ce2 ce3 ce4 ce5 ce6 e iunit vdd vss
* e = q is 1 when (in_p - in_n) > code x 6 mV.
xsa  in_p in_n ck o_p o_n t_p t_n vdd vss strongarm
xl   o_p o_n e eb vdd vss sr_latch
* k = 2 gives 6 mV a step, twice the DFE step: the same unit current into twice the Thevenin
* resistance, with the divider ratio moved to keep the common mode at 0.6875 x vdd. ~70 uA static.
xd   ce0 ce1 ce2 ce3 ce4 ce5 ce6 t_p t_n iunit vdd vss slicer_dac k=2
.ends err_slicer
