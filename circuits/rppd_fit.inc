* rppd at w = 1 um: R = rppd_ohm_um x l (um) + rppd_ohm_heads (both contact heads), fitted at tt
* A file that sizes an rppd from this fit includes it by a path relative to itself. ngspice looks
* for it beside the including file, and signoff copies these lines into the cells' netlist, so the
* same two parameters reach the cells under signoff and the levels and bench parts in the decks.
.param rppd_ohm_um = 256.9
.param rppd_ohm_heads = 70.2
