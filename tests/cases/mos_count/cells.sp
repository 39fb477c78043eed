* cells of the mos_count case
.subckt inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends inv

.subckt nand2 a b y vdd vss
xi1 a y1 vdd vss inv
xn1 y b vss vss sg13_lv_nmos w=1u l=0.13u
xn2 y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends nand2

* a second definition, which ngspice ignores
.subckt inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2 out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends inv
