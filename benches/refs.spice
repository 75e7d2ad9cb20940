* camber-tune bench references: iref and ithr as the radio's bias generator
* gives them, for every deck that feeds the macro or vco_pkdet.
* iref: a constant 20 uA into the pin, Norton source of 1 Mohm.
* ithr: of the V/R kind. 0.5 V across a bench rppd R_ref of R_T's width
* (0.5 um), copied by a current-controlled source into the pin through 1 Mohm,
* so ithr R_T = 0.5 V R_T/R_ref and the rppd sheet's spread cancels. R_ref
* (0.5u x 96u, about 50 kohm at tt) gives about 10 uA at tt.

.subckt bench_refs VDDB iref ithr
* iref
Iref VDDB iref 20u
Rref VDDB iref 1meg

* ithr: reference voltage, noiseless sensor, R_ref, then the copy
Vvr vr 0 0.5
Vsr vr vrr 0
XRref vrr 0 0 rppd w=0.5u l=96u b=0
Fthr 0 ithr Vsr 1
Rthr ithr 0 1meg
.ends bench_refs
