* anirx model step ac: transmitter EMF to the slicer bus at every boost code, and with cal_short
.include corner.inc
.csparam vddc = {vdd}

* supplies
Vdd vdd 0 DC {vdd}
Iref vdd iref DC 50u
Vddb vddb 0 DC {vdd}

* line resting at a zero, AC in antiphase
Vtxp txe_p 0 DC {0.6 - 0.45} AC 0.5
Vtxn txe_n 0 DC {0.6 + 0.45} AC 0.5 180
Xtx txe_p txe_n tx_p tx_n 0 bench_tx
Xch tx_p tx_n rx_p rx_n line
Xbd rx_p rx_n pad_p pad_n 0 bench_board

* front end
Vb0 boost0 0 DC 0
Vb1 boost1 0 DC 0
Vb2 boost2 0 DC 0
Vcal cal_short 0 DC 0
Xfront pad_p pad_n iref boost0 boost1 boost2 cal_short sbus_p sbus_n iunit vdd 0 lane_front

* twelve StrongARMs in reset on the bus
Xthr thr_p thr_n vdd 0 bench_thr
Xsa0 sbus_p sbus_n 0 o0_p o0_n thr_p thr_n vdd 0 strongarm
Xsa1 sbus_p sbus_n 0 o1_p o1_n thr_p thr_n vdd 0 strongarm
Xsa2 sbus_p sbus_n 0 o2_p o2_n thr_p thr_n vdd 0 strongarm
Xsa3 sbus_p sbus_n 0 o3_p o3_n thr_p thr_n vdd 0 strongarm
Xsa4 sbus_p sbus_n 0 o4_p o4_n thr_p thr_n vdd 0 strongarm
Xsa5 sbus_p sbus_n 0 o5_p o5_n thr_p thr_n vdd 0 strongarm
Xsa6 sbus_p sbus_n 0 o6_p o6_n thr_p thr_n vdd 0 strongarm
Xsa7 sbus_p sbus_n 0 o7_p o7_n thr_p thr_n vdd 0 strongarm
Xsa8 sbus_p sbus_n 0 o8_p o8_n thr_p thr_n vdd 0 strongarm
Xsa9 sbus_p sbus_n 0 o9_p o9_n thr_p thr_n vdd 0 strongarm
Xsa10 sbus_p sbus_n 0 o10_p o10_n thr_p thr_n vdd 0 strongarm
Xsa11 sbus_p sbus_n 0 o11_p o11_n thr_p thr_n vdd 0 strongarm

* Newton's direct attempt at the operating point never converges here, so the op starts with gmin
* stepping.
.option noopiter
.control
set wr_singlescale
set wr_vecnames
op
let buscm = (v(sbus_p) + v(sbus_n)) / 2
echo "acop bus_cm $&buscm"

* coupling corners, at the top code (the code moves no corner)
alter vb0 dc = $&vddc
alter vb1 dc = $&vddc
alter vb2 dc = $&vddc
ac dec 10 1k 5meg
let br = real(v(sbus_p) - v(sbus_n))
let bi = imag(v(sbus_p) - v(sbus_n))
wrdata aclf.txt br bi
destroy all

* cal_short asserted, at the top code: the front end's transfer cancels in the ratio to released
alter vcal dc = $&vddc
ac lin 60 50meg 3g
let br = real(v(sbus_p) - v(sbus_n))
let bi = imag(v(sbus_p) - v(sbus_n))
wrdata accal.txt br bi
destroy all
alter vcal dc = 0

* every code, to 3 GHz on the 80 ns window's grid
foreach code 0 1 2 3 4 5 6 7
  let b0 = vddc * ($code % 2)
  let b1 = vddc * (floor($code / 2) % 2)
  let b2 = vddc * floor($code / 4)
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  ac lin 240 12.5meg 3g
  let br = real(v(sbus_p) - v(sbus_n))
  let bi = imag(v(sbus_p) - v(sbus_n))
  let padr = real(v(pad_p) - v(pad_n))
  let padi = imag(v(pad_p) - v(pad_n))
  set fname = ac_c{$code}.txt
  wrdata $fname br bi padr padi
  destroy all
end
.endc
.end
