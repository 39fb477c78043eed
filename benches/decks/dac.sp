* anirx model step dac: both threshold DACs' DC outputs at a set of codes
.include corner.inc
.csparam vddc = {vdd}

* supplies and bias
Vdd vdd 0 DC {vdd}
Iref vdd iref DC 50u
Xbias iref ib1 ib2 iunit vdd 0 lane_bias
Rib1 ib1 0 1k
Rib2 ib2 0 1k

* the DFE slicers' DAC (k = 1) and the error slicer's (k = 2) on one code
Vc0 c0 0 DC 0
Vc1 c1 0 DC 0
Vc2 c2 0 DC 0
Vc3 c3 0 DC 0
Vc4 c4 0 DC 0
Vc5 c5 0 DC 0
Vc6 c6 0 DC 0
Xdac1 c0 c1 c2 c3 c4 c5 c6 d1_p d1_n iunit vdd 0 slicer_dac k=1
Xdac2 c0 c1 c2 c3 c4 c5 c6 d2_p d2_n iunit vdd 0 slicer_dac k=2

* Codes as 7-bit words (64 is -64): zero, each bit alone, and five more that check that the bits'
* weights add up. Every operating point here needs gmin stepping or the transient op, because the
* code inverters on vc stall Newton, so a sweep of all 128 codes costs as much as 128 of them.
* Newton's direct attempt is skipped, since it never converges here and took a quarter of the deck.
.option noopiter
.control
foreach word 0 1 2 4 8 16 32 64 127 63 95 31 85 42
  let b0 = vddc * ($word % 2)
  let b1 = vddc * (floor($word / 2) % 2)
  let b2 = vddc * (floor($word / 4) % 2)
  let b3 = vddc * (floor($word / 8) % 2)
  let b4 = vddc * (floor($word / 16) % 2)
  let b5 = vddc * (floor($word / 32) % 2)
  let b6 = vddc * floor($word / 64)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  alter vc6 dc = $&b6
  op
  echo "dac $word $&v(d1_p) $&v(d1_n) $&v(d2_p) $&v(d2_n)"
  destroy all
end
.endc
.end
