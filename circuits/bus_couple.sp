* bus_couple: AC coupling from the CTLE onto the slicer bus (sbus), biased at 0.7 x vdd
.subckt bus_couple in_p in_n out_p out_n vdd vss
* coupling caps
* 4.0 pF MIM, 51.6 x 51.6 um. The bus load is twelve clocked StrongARMs plus 80 fF of wire, about
* 350 fF a side at tt, so the loss is 4.0 / 4.35 (-0.7 dB, limit 1 dB).
XCC_P in_p out_p cap_cmim w=51.6u l=51.6u
XCC_N in_n out_n cap_cmim w=51.6u l=51.6u

* bias resistors
* rhigh 0.5 x 92 um, 300 kohm at tt, from the bias node to each bus side. The bias node is a
* virtual ground for the differential signal, so the corner is 1 / (2 pi x 300k x 4.35p) = 0.12 MHz
* at tt, well under 1 MHz.
XRB_P vb out_p vss rhigh w=0.5u l=92u
XRB_N vb out_n vss rhigh w=0.5u l=92u

* 0.7 x vdd divider
* The bus sits at 0.84 V at 1.2 V (0.80 V at 1.14 V), high enough for the NMOS-input StrongARMs'
* overdrive. Ten equal rhigh units (0.5 x 20 um, 65 kohm), three above and seven below, so the
* ratio is set by matching and not by the sheet resistance or its corner. Static current 1.8 uA.
XRU1 vdd u1 vss rhigh w=0.5u l=20u
XRU2 u1 u2 vss rhigh w=0.5u l=20u
XRU3 u2 vb vss rhigh w=0.5u l=20u
XRL1 vb l1 vss rhigh w=0.5u l=20u
XRL2 l1 l2 vss rhigh w=0.5u l=20u
XRL3 l2 l3 vss rhigh w=0.5u l=20u
XRL4 l3 l4 vss rhigh w=0.5u l=20u
XRL5 l4 l5 vss rhigh w=0.5u l=20u
XRL6 l5 l6 vss rhigh w=0.5u l=20u
XRL7 l6 vss vss rhigh w=0.5u l=20u
* 1.0 pF MIM (26 x 26 um) keeps supply noise off the bus common mode
XCB vb vss cap_cmim w=26u l=26u
.ends bus_couple
