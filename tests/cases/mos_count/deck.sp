* mos_count case: 3 x inv (2 MOS each), 2 x nand2 (4 MOS each), 1 top-level M, 1 kit resistor = 15
.lib /nowhere/models.lib mos_tt
.include cells.sp
Vdd vdd 0 1.2
X1 a b vdd 0 inv
X2 b c vdd 0 inv
X3 c d vdd 0 inv
+ m=4
Xn1 a b e vdd 0 nand2
Xn2 c d f vdd 0 nand2 $ inline comment naming inv
M1 e f 0 0 nch w=1u l=1u
Xr1 e 0 0 rppd w=1u l={(1000-70.2)/256.9*1e-6}
.control
* no devices counted in here
X9 a b vdd 0 inv
.endc
.end
