* A garbled thresholds deck, a test input: tests/test_thresholds_context.py must refuse it. The
* divider's length lost its closing brace.
.include corner.inc
Xcb2 ck2 ckb2 vdd 0 clk_buf
Eo2p in2_p sbus_p off2 0 0.5
Eo2n in2_n sbus_n off2 0 -0.5
xdr1p vdd    dthr_p 0 rppd w=1u l={(10000/0.6875-70.2)/256.9*1e-6
xdr2p dthr_p 0      0 rppd w=1u l={(10000/0.3125-70.2)/256.9*1e-6}
Xdsa2 in2_p in2_n ckb2 do2_p do2_n dthr_p dthr_n vdd 0 strongarm
.end
