* camber-tune: lumped coil models. Both coils stay outside the drawn core
* (Magic extracts no inductance); the kit has no inductor model.
* Q is set by a fixed series resistance, so Q rises with frequency, as a
* spiral's does below its peak (the plan's "fixed-R coil").

* Tank coil: 3.26 nH differential, Q 7.7 at 1.2 GHz (reference, Section 2.2).
* R_s = 2 pi 1.2 GHz 3.26 nH / 7.7 = 3.19 ohm, split about a centre node so
* that both ends are alike; parallel loss about 190 ohm at 1.2 GHz.
.subckt coil_tank p n
L1 p c1 1.63n
R1 c1 c2 3.19
L2 c2 n 1.63n
.ends coil_tank

* Tail coil: 1 nH, Q 7.7 at 2.4 GHz (R_s = 2 pi 2.4 GHz 1 nH / 7.7 = 1.96 ohm),
* resonated at twice the carrier by the 2f0 cap_cmim inside vco_core.
.subckt coil_tail t g
L1 t c1 1n
R1 c1 g 1.96
.ends coil_tail
