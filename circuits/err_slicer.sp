* err_slicer (level): phase 0's error slicer, for the SS-LMS level search.
* Ports: in_p in_n ck ce0..ce6 e iunit vdd vss
*   The same StrongARM and SR latch as the DFE slicers; its DAC is slicer_dac with k = 2 (6 mV a
*   step, twice the DFE step: the same unit current into loads of twice the Thevenin resistance,
*   the divider ratio moved so the common mode stays 0.6875 x vdd). e = q, the latched decision:
*   1 when (in_p - in_n) > code x 6 mV.
* Supply budget 0.25 mA at tt: DAC ~70 uA (static) plus StrongARM and latch; 149 uA measured at 600 MHz
*   (scratch deck, tt, as slicer_pair's).
.subckt err_slicer in_p in_n ck ce0 ce1 ce2 ce3 ce4 ce5 ce6 e iunit vdd vss
xsa  in_p in_n ck o_p o_n t_p t_n vdd vss strongarm
xl   o_p o_n e eb vdd vss sr_latch
xd   ce0 ce1 ce2 ce3 ce4 ce5 ce6 t_p t_n iunit vdd vss slicer_dac k=2
.ends err_slicer
