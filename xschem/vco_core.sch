v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core: complementary cross-coupled core, PMOS top current source, 2f0 and filter capacitors} -40 -560 0 0 0.4 0.4 {}
T {Tank 3.26 nH differential (coils.spice) between outp and outn; 1 nH tail coil from tail to VSS (coils.spice).} -40 -520 0 0 0.25 0.25 {}
T {Start-up: (gmn+gmp)/2 = 2 x 14 mS / 2 at 1.2 mA a side against 2/R_p = 10.5 mS: small-signal loop gain about 2.7 at code 16.} -40 -495 0 0 0.25 0.25 {}
C {iopin.sym} -20 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -20 -410 0 0 {name=p2 lab=VSS}
C {iopin.sym} -20 -380 0 0 {name=p3 lab=outp}
C {iopin.sym} -20 -350 0 0 {name=p4 lab=outn}
C {ipin.sym} -20 -320 0 0 {name=p5 lab=vbp}
C {iopin.sym} -20 -290 0 0 {name=p6 lab=tail}
T {Top source: MT1 and MT2 copy the vbp diode's two devices in vco_idac (mirror ratio 1: the diode's noise reaches the output once).
W=2560u (256 x 10u) L=2.5u each, exactly the vbp diode: the current at V_SD = 0.15 V is 2 to 7 % under its value at 0.2 V.
L=2.5u because flicker at 100 kHz falls with L (one copy's flicker at code 31, 1.32 V, 125 C, fast: 19.9 pA at 2u, 16.5 pA at 2.5u),
hardly with W; W kept at 2560u, so that vbp's gate area, which the start-up must charge, grows only as L.} 200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -380 0 0 {name=MT1 l=2.5u w=2560u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=489.4p ad=486.4p ps=2677.88u pd=2657.28u}
C {lab_pin.sym} 240 -410 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 -380 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 240 -350 0 0 {name=l3 lab=top}
C {lab_pin.sym} 240 -380 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -380 0 0 {name=MT2 l=2.5u w=2560u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=489.4p ad=486.4p ps=2677.88u pd=2657.28u}
C {lab_pin.sym} 440 -410 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 400 -380 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 440 -350 0 0 {name=l7 lab=top}
C {lab_pin.sym} 440 -380 0 1 {name=l8 lab=VDD}
T {Filter capacitor: 5.0 pF (58u x 58u) shunts the PMOS pair's common source: 13 ohm at 2f0,
so the top source's noise and the pair's 2f0 current stay out of the tank.} 600 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -380 0 0 {name=CF model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -410 0 0 {name=l9 lab=top}
C {lab_pin.sym} 640 -350 0 0 {name=l10 lab=VDD}
T {PMOS pair: W=360u (36 x 10u) L=0.13u: 1.2 mA a side at code 16 is 3.3 uA/um, gm/Id about 15, V_SG about 0.48 V.
Bulk on its own source (top): no body effect, 40 mV more headroom.} 200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -180 0 0 {name=MP1 l=0.13u w=360u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=71.4p ad=68.4p ps=394.3u pd=373.7u}
C {lab_pin.sym} 240 -210 0 0 {name=l11 lab=top}
C {lab_pin.sym} 200 -180 0 0 {name=l12 lab=outn}
C {lab_pin.sym} 240 -150 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 240 -180 0 1 {name=l14 lab=top}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -180 0 0 {name=MP2 l=0.13u w=360u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=71.4p ad=68.4p ps=394.3u pd=373.7u}
C {lab_pin.sym} 440 -210 0 0 {name=l15 lab=top}
C {lab_pin.sym} 400 -180 0 0 {name=l16 lab=outp}
C {lab_pin.sym} 440 -150 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 440 -180 0 1 {name=l18 lab=top}
T {NMOS pair: W=240u (24 x 10u) L=0.13u: 5 uA/um at 1.2 mA, gm/Id about 15, V_GS (the tank common mode) about 0.36 V at tt.} 200 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MN1 l=0.13u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=48.6p ad=45.6p ps=269.7u pd=249.1u}
C {lab_pin.sym} 240 -30 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 200 0 0 0 {name=l20 lab=outn}
C {lab_pin.sym} 240 30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 240 0 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN2 l=0.13u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=48.6p ad=45.6p ps=269.7u pd=249.1u}
C {lab_pin.sym} 440 -30 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 400 0 0 0 {name=l24 lab=outp}
C {lab_pin.sym} 440 30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l26 lab=VSS}
T {2f0 capacitor: 4.06 pF (52u x 52u) plus about 0.3 pF of NMOS source junctions
resonates the 1 nH tail coil at 2.4 GHz, twice the carrier: the tail is high-impedance at 2f0.} 600 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C2F model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 640 30 0 0 {name=l28 lab=VSS}
