* channel: SDD21 of both channel netlists at 1.2 GHz and the 16 dB netlist's pulse response
.include benches/gen/channel16.sp

* 16 dB channel, AC and pulse
* EMF 1 V a side in antiphase behind 50 ohm a side, into 50 ohm a side. Between 100 ohm ports
* SDD21 = 2 V(b_p - b_n) / EMF, which is V(b_p - b_n) here. The pulse is one 416.67 ps UI (at 50 %)
* with linear 100 ps edges (60 ps 20-80 %), its rising edge's 50 % point at 150 ps.
Vtp16 e16_p 0 DC 0 AC 1 PULSE(0 1 100p 100p 100p 316.67p 1)
Vtn16 e16_n 0 DC 0 AC 1 180 PULSE(0 -1 100p 100p 100p 316.67p 1)
Rtp16 e16_p a16_p 50
Rtn16 e16_n a16_n 50
Xch16 a16_p a16_n b16_p b16_n channel16
Rlp16 b16_p 0 50
Rln16 b16_n 0 50

.control
ac lin 1 1.2e9 1.2e9
let l16 = -20 * log10(mag(v(b16_p) - v(b16_n)))
echo "loss_db = $&l16"
* 30 ns at 2 ps steps at most, on a 1 ps grid for channel_post.py
tran 1p 30n 0 2p
let vdiff = v(b16_p) - v(b16_n)
linearize vdiff
wrdata channel_pulse.txt vdiff
* 19 dB channel, AC only, as a second circuit
circbyline * channel19 AC
circbyline .include benches/gen/channel19.sp
circbyline Vtp19 e19_p 0 DC 0 AC 1
circbyline Vtn19 e19_n 0 DC 0 AC 1 180
circbyline Rtp19 e19_p a19_p 50
circbyline Rtn19 e19_n a19_n 50
circbyline Xch19 a19_p a19_n b19_p b19_n channel19
circbyline Rlp19 b19_p 0 50
circbyline Rln19 b19_n 0 50
circbyline .end
ac lin 1 1.2e9 1.2e9
let l19 = -20 * log10(mag(v(b19_p) - v(b19_n)))
echo "loss19_db = $&l19"
.endc
.end
