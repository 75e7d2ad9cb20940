v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_cmp: 5T OTA comparator between the detector (inn = vdet) and the threshold (inp = vthr)} 0 -200 0 0 0.3 0.3 {}
T {Typed out by xschem/gen/cmp.py: edit the script, then run it again.} 0 -160 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 150 0 0 {name=p6 lab=out}
T {Tail bias made here from vbn: 10 uA NMOS unit into a PMOS diode, mirrored 1:3 into the tail (30 uA)} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 2 0 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l10 sig_type=std_logic lab=VSS}
T {MB1 W=1u L=1u ng=1: 10 uA from vbn (unit of 1 um at 10 uA/um)} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 170 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l12 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 230 2 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 200 2 0 {name=l14 sig_type=std_logic lab=VDD}
T {MB2 W=4u L=1u ng=1: PMOS diode: moderate inversion, V_SD,sat near 0.1 V for the tail} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MT l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
C {lab_pin.sym} 20 370 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 430 2 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 400 2 0 {name=l18 sig_type=std_logic lab=VDD}
T {MT W=12u L=1u ng=3: tail 30 uA (3 fingers of the diode): V_SD about 0.11 V at ss_cold with inputs at 0.38 V} 40 380 0 0 0.2 0.2 {}
T {5T OTA: PMOS pair on an NMOS mirror; out rises when inp > inn. The pair n-well sits on VDD: its higher V_SG gives the pair more V_SD (lower gds) at the inverter trip point} 700 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M1 l=3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=6.8p ps=53.4u pd=42.72u}
C {lab_pin.sym} 720 -30 2 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 0 0 0 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 30 2 0 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 0 2 0 {name=l22 sig_type=std_logic lab=VDD}
T {M1 W=40u L=3u ng=8: input inp, gm/Id near 10 at 15 uA; L=3u for output resistance, 120 um2 for matching} 740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M2 l=3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=6.8p ps=53.4u pd=42.72u}
C {lab_pin.sym} 1420 -30 2 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 0 0 0 {name=l24 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1420 30 2 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 0 2 0 {name=l26 sig_type=std_logic lab=VDD}
T {M2 W=40u L=3u ng=8: input inn, twin of M1} 1440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M3 l=8u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 720 270 2 0 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 300 0 0 {name=l28 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 330 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 300 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {M3 W=3u L=8u ng=1: load diode: V_GS near 0.67 V at 15 uA puts the balanced out next to the sg13g2_inv_1 trip point (0.61 V at 1.2 V)} 740 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M4 l=8u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1420 270 2 0 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 300 0 0 {name=l32 sig_type=std_logic lab=x}
C {lab_pin.sym} 1420 330 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 300 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {M4 W=3u L=8u ng=1: load mirror, L=8u for output resistance (gain 36 dB at tt)} 1440 280 0 0 0.2 0.2 {}
