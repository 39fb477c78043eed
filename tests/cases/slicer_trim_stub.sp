* Ideal slicers for the unit test of the slicer_trim bench's search and ramp (not product circuits).
* The input is sampled once a cycle by the pulse on node smp (the test places it at the bench's
* sampling instant); each slicer then decides whether the held input lies above offset + its DAC
* output, which is code x step, plus jump at codes from 0 up (a step of step + jump at the major
* carry). Its DAC pins carry +-half the output, and its StrongARM outputs part from the sampling
* instant (ts, a period tck) as a latch does, growing with a time constant tau from gain times the
* held input's distance to the threshold, and return to vdd in the second half of each period. Node and instance
* names are the bench's, so that its control runs as is.

.model sample_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Bdiff dv 0 V = v(in_p) - v(in_n)
Ssample dv held smp 0 sample_switch
Chold held 0 1p

.subckt stub_slicer held c0 c1 c2 c3 c4 c5 c6 q t_p t_n o_p o_n vdd offset=0 step=3m jump=0
+ ts=0 tck=1n tau=100p gain=10
Bcode code 0 V = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) - 64*v(c6)) / v(vdd)
Bdac dac 0 V = step * v(code) + jump * u(v(code) + 0.5)
Btp t_p 0 V = 0.5 * v(dac)
Btn t_n 0 V = -0.5 * v(dac)
Bq q 0 V = v(vdd) * (1 + tanh((v(held) - offset - v(dac)) / 1u)) / 2
Bph ph 0 V = time - ts - tck * floor((time - ts) / tck)
Bpart part 0 V = v(vdd) * tanh(gain * (v(held) - offset - v(dac)) * exp(v(ph) / tau))
+ * (1 + tanh((tck / 2 - v(ph)) / 5p)) / 2
Bop o_p 0 V = v(vdd) - 0.5 * (abs(v(part)) + v(part))
Bon o_n 0 V = v(vdd) - 0.5 * (abs(v(part)) - v(part))
.ends stub_slicer

.subckt stub_pair held cp0 cp1 cp2 cp3 cp4 cp5 cp6 cm0 cm1 cm2 cm3 cm4 cm5 cm6 d vdd
+ offset_plus=0 offset_minus=0 jump_minus=0 ts=0 tck=1n
Xp held cp0 cp1 cp2 cp3 cp4 cp5 cp6 qp tp_p tp_n op_p op_n vdd stub_slicer offset={offset_plus}
+ step=3m ts={ts} tck={tck}
Xm held cm0 cm1 cm2 cm3 cm4 cm5 cm6 qm tm_p tm_n om_p om_n vdd stub_slicer offset={offset_minus}
+ step=3m jump={jump_minus} ts={ts} tck={tck}
Bd d 0 V = v(qp)
.ends stub_pair

.subckt stub_error held ce0 ce1 ce2 ce3 ce4 ce5 ce6 e vdd offset=0 ts=0 tck=1n
X1 held ce0 ce1 ce2 ce3 ce4 ce5 ce6 e t_p t_n o_p o_n vdd stub_slicer offset={offset} step=6m
+ ts={ts} tck={tck}
.ends stub_error

Vdd vdd 0 DC 1.2
Vrp in_p 0 PWL(0 0 1 0)
Vrn in_n 0 PWL(0 0 1 0)
Xt held cp0 cp1 cp2 cp3 cp4 cp5 cp6 cm0 cm1 cm2 cm3 cm4 cm5 cm6 d vdd stub_pair
+ offset_plus={offset_plus} offset_minus={offset_minus} jump_minus={jump_minus} ts={ts} tck={tck}
Xe held ce0 ce1 ce2 ce3 ce4 ce5 ce6 e vdd stub_error offset={offset_error} ts={ts} tck={tck}
