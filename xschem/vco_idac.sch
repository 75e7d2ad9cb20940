v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_idac: 5-bit PMOS current DAC, fold and vbp diode; vbn bias} 0 -400 0 0 0.4 0.4 {}
T {Typed out by xschem/gen/idac.py: edit the script, then run it again.} 0 -350 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=d0}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=d1}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=d2}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=d3}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=d4}
C {opin.sym} -400 -30 0 0 {name=p10 lab=vbp}
C {opin.sym} -400 0 0 0 {name=p11 lab=vbn}
T {Enable: enb from a two-transistor inverter; per-bit NAND(d_k, en) drives the PMOS switch of bit k (low = on).} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MEP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 2 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {MEP: W=2u L=0.13u: en inverter, drives 7 switch/TG gates in <1 ns} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 270 0 0 {name=l19 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 300 2 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {MEN: W=1u L=0.13u: en inverter pull-down} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MNPA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 200 2 0 {name=l26 sig_type=std_logic lab=d0}
C {lab_pin.sym} 620 230 0 0 {name=l27 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {MNPA0: NAND(d0,en) pull-up} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MNPB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 170 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 200 2 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 230 0 0 {name=l33 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNNA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 270 0 0 {name=l36 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 580 300 2 0 {name=l37 sig_type=std_logic lab=d0}
C {lab_pin.sym} 620 330 0 0 {name=l38 sig_type=std_logic lab=x0}
C {lab_pin.sym} 620 300 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {MNNA0: W=1u L=0.13u series pair} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNNB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 370 0 0 {name=l42 sig_type=std_logic lab=x0}
C {lab_pin.sym} 580 400 2 0 {name=l43 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 430 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MNPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1120 170 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 200 2 0 {name=l48 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 230 0 0 {name=l49 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1120 200 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MNPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1320 170 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 200 2 0 {name=l53 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 230 0 0 {name=l54 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1320 200 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MNNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1120 270 0 0 {name=l57 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1080 300 2 0 {name=l58 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 330 0 0 {name=l59 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1120 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MNNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1120 370 0 0 {name=l62 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1080 400 2 0 {name=l63 sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 430 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 400 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MNPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 170 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 200 2 0 {name=l68 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1620 230 0 0 {name=l69 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1620 200 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MNPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 170 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 200 2 0 {name=l73 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 230 0 0 {name=l74 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1820 200 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 270 0 0 {name=l77 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1580 300 2 0 {name=l78 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1620 330 0 0 {name=l79 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1620 300 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 370 0 0 {name=l82 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1580 400 2 0 {name=l83 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 430 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MNPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 170 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 200 2 0 {name=l88 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2120 230 0 0 {name=l89 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 2120 200 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MNPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 170 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 200 2 0 {name=l93 sig_type=std_logic lab=en}
C {lab_pin.sym} 2320 230 0 0 {name=l94 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 2320 200 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MNNA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 270 0 0 {name=l97 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 2080 300 2 0 {name=l98 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2120 330 0 0 {name=l99 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2120 300 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MNNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 370 0 0 {name=l102 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2080 400 2 0 {name=l103 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 430 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 400 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=MNPA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 170 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 200 2 0 {name=l108 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2620 230 0 0 {name=l109 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 2620 200 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MNPB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 170 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 200 2 0 {name=l113 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 230 0 0 {name=l114 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 2820 200 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MNNA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 270 0 0 {name=l117 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 2580 300 2 0 {name=l118 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2620 330 0 0 {name=l119 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2620 300 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MNNB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 370 0 0 {name=l122 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2580 400 2 0 {name=l123 sig_type=std_logic lab=en}
C {lab_pin.sym} 2620 430 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 400 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {Reference: iref always flows in MREF (no supply current); vbn follows it through a transmission gate while en is high, and is pulled to VSS when en is low.} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MREF l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 670 0 0 {name=l128 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 700 2 0 {name=l129 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 730 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {MREF: W=2u L=1u: the shared 20 uA diode, 10 uA/um; every vbn mirror copies this density} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 670 0 0 {name=l134 sig_type=std_logic lab=iref}
C {lab_pin.sym} 680 700 2 0 {name=l135 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 730 0 0 {name=l136 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 700 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {MTN: W=1u L=0.13u: TG, carries no DC current} 760 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 770 0 0 {name=l140 sig_type=std_logic lab=iref}
C {lab_pin.sym} 680 800 2 0 {name=l141 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 830 0 0 {name=l142 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 800 0 0 {name=l143 sig_type=std_logic lab=VDD}
T {MTP: W=1u L=0.13u: TG PMOS half, conducts at ss_cold where the NMOS half is weak} 760 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 670 0 0 {name=l146 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 700 2 0 {name=l147 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 730 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 700 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {MVN: W=1u L=0.13u: vbn to VSS when en is low} 1460 680 0 0 0.2 0.2 {}
T {DAC gate bias: a 20 uA leg (on also while en is low, so the filter stays charged) and a low-pass of about 51 pF with a MOS resistor: at 100 kHz it removes the reference noise that the gain of 160 from iref to the top source would bring.} 0 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MBS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1170 0 0 {name=l153 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} -20 1200 2 0 {name=l154 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1230 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {MBS: W=2u L=1u: exact copy of MREF, 20 uA} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MBP l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 1070 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1100 2 0 {name=l160 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 20 1130 0 0 {name=l161 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 20 1100 0 0 {name=l162 sig_type=std_logic lab=VDD}
T {MBP: W=4u L=0.5u, 2 fingers of 2u: 20 uA at 5 uA/um (gm/Id about 6); a DAC unit of W=6u then carries 30 uA, 55 uA at the top source after its drop in V_SD} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=MR1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 720 1070 0 0 {name=l165 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 680 1100 2 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1130 0 0 {name=l167 sig_type=std_logic lab=rf1}
C {lab_pin.sym} 720 1100 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {MR1: W=0.15u L=10u each, 10 in series, gate at VDD (triode, Vds=0): about 0.7 Mohm each, 7 Mohm in all; with CF a pole near 0.5 kHz. It carries only the DAC gate leakage (about 1 nA, 5 mV of offset)} 760 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 1100 0 0 {name=MR2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 970 1070 0 0 {name=l171 sig_type=std_logic lab=rf1}
C {lab_pin.sym} 930 1100 2 0 {name=l172 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 1130 0 0 {name=l173 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 970 1100 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MR3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 1070 0 0 {name=l176 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 1180 1100 2 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1130 0 0 {name=l178 sig_type=std_logic lab=rf3}
C {lab_pin.sym} 1220 1100 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1100 0 0 {name=MR4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1470 1070 0 0 {name=l181 sig_type=std_logic lab=rf3}
C {lab_pin.sym} 1430 1100 2 0 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 1130 0 0 {name=l183 sig_type=std_logic lab=rf4}
C {lab_pin.sym} 1470 1100 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=MR5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1720 1070 0 0 {name=l186 sig_type=std_logic lab=rf4}
C {lab_pin.sym} 1680 1100 2 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 1130 0 0 {name=l188 sig_type=std_logic lab=rf5}
C {lab_pin.sym} 1720 1100 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1100 0 0 {name=MR6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1970 1070 0 0 {name=l191 sig_type=std_logic lab=rf5}
C {lab_pin.sym} 1930 1100 2 0 {name=l192 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1970 1130 0 0 {name=l193 sig_type=std_logic lab=rf6}
C {lab_pin.sym} 1970 1100 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1100 0 0 {name=MR7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2220 1070 0 0 {name=l196 sig_type=std_logic lab=rf6}
C {lab_pin.sym} 2180 1100 2 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 1130 0 0 {name=l198 sig_type=std_logic lab=rf7}
C {lab_pin.sym} 2220 1100 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 1100 0 0 {name=MR8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2470 1070 0 0 {name=l201 sig_type=std_logic lab=rf7}
C {lab_pin.sym} 2430 1100 2 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2470 1130 0 0 {name=l203 sig_type=std_logic lab=rf8}
C {lab_pin.sym} 2470 1100 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1100 0 0 {name=MR9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2720 1070 0 0 {name=l206 sig_type=std_logic lab=rf8}
C {lab_pin.sym} 2680 1100 2 0 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 1130 0 0 {name=l208 sig_type=std_logic lab=rf9}
C {lab_pin.sym} 2720 1100 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 1100 0 0 {name=MR10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2970 1070 0 0 {name=l211 sig_type=std_logic lab=rf9}
C {lab_pin.sym} 2930 1100 2 0 {name=l212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2970 1130 0 0 {name=l213 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 2970 1100 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 1350 0 0 {name=CF1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1320 0 0 {name=l216 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 700 1380 0 0 {name=l217 sig_type=std_logic lab=VDD}
T {CF1: 70u x 70u each (7.4 pF), 7 of them, referred to VDD so the DAC V_SG is held} 740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 1350 0 0 {name=CF2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 950 1320 0 0 {name=l220 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 950 1380 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 1350 0 0 {name=CF3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1320 0 0 {name=l223 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1200 1380 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1450 1350 0 0 {name=CF4 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 1320 0 0 {name=l226 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1450 1380 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1700 1350 0 0 {name=CF5 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1320 0 0 {name=l229 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1700 1380 0 0 {name=l230 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1950 1350 0 0 {name=CF6 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 1320 0 0 {name=l232 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1950 1380 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2200 1350 0 0 {name=CF7 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1320 0 0 {name=l235 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 2200 1380 0 0 {name=l236 sig_type=std_logic lab=VDD}
T {DAC: PMOS units W=6u L=0.5u at 30 uA (gm/Id about 6, strong inversion); a unit is 3 fingers, bit k has 2^k units, the base 20 (I0 about 1.2 mA at the top: the tank R_p,eff is near 240 ohm at tt, so code 0 gives about 360 mV and the 504 mV threshold falls near code 9). Each drain goes through a PMOS switch to the fold. L is short to keep the gate leakage that flows through the filter resistor small.} 0 1620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MUB l=0.5u w=120u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=23.4p ad=22.8p ps=147.4u pd=142.8u}
C {lab_pin.sym} 20 1670 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1700 2 0 {name=l240 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 1730 0 0 {name=l241 sig_type=std_logic lab=ub}
C {lab_pin.sym} 20 1700 0 0 {name=l242 sig_type=std_logic lab=VDD}
T {MUB: 20 units: base, on whenever en is high} 60 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1850 0 0 {name=MSB l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.2p ad=7.6p ps=52.2u pd=47.6u}
C {lab_pin.sym} 20 1820 0 0 {name=l245 sig_type=std_logic lab=ub}
C {lab_pin.sym} -20 1850 2 0 {name=l246 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1880 0 0 {name=l247 sig_type=std_logic lab=fold}
C {lab_pin.sym} 20 1850 0 0 {name=l248 sig_type=std_logic lab=VDD}
T {MSB: switch: 2u per unit, L=0.13u, drop < 30 mV} 60 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1700 0 0 {name=MU0 l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {lab_pin.sym} 620 1670 0 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1700 2 0 {name=l252 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 620 1730 0 0 {name=l253 sig_type=std_logic lab=u0}
C {lab_pin.sym} 620 1700 0 0 {name=l254 sig_type=std_logic lab=VDD}
T {MU0: 1 unit(s)} 660 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1850 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 1820 0 0 {name=l257 sig_type=std_logic lab=u0}
C {lab_pin.sym} 580 1850 2 0 {name=l258 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 620 1880 0 0 {name=l259 sig_type=std_logic lab=fold}
C {lab_pin.sym} 620 1850 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1700 0 0 {name=MU1 l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.28p ps=18.88u pd=14.28u}
C {lab_pin.sym} 1120 1670 0 0 {name=l262 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 1700 2 0 {name=l263 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1120 1730 0 0 {name=l264 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1120 1700 0 0 {name=l265 sig_type=std_logic lab=VDD}
T {MU1: 2 unit(s)} 1160 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1850 0 0 {name=MS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1120 1820 0 0 {name=l268 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1080 1850 2 0 {name=l269 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1120 1880 0 0 {name=l270 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1120 1850 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1700 0 0 {name=MU2 l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.16p ad=4.56p ps=33.16u pd=28.56u}
C {lab_pin.sym} 1620 1670 0 0 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1700 2 0 {name=l274 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1620 1730 0 0 {name=l275 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1620 1700 0 0 {name=l276 sig_type=std_logic lab=VDD}
T {MU2: 4 unit(s)} 1660 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1850 0 0 {name=MS2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 1620 1820 0 0 {name=l279 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1580 1850 2 0 {name=l280 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1620 1880 0 0 {name=l281 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1620 1850 0 0 {name=l282 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1700 0 0 {name=MU3 l=0.5u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.72p ad=9.12p ps=61.72u pd=57.12u}
C {lab_pin.sym} 2120 1670 0 0 {name=l284 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1700 2 0 {name=l285 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 2120 1730 0 0 {name=l286 sig_type=std_logic lab=u3}
C {lab_pin.sym} 2120 1700 0 0 {name=l287 sig_type=std_logic lab=VDD}
T {MU3: 8 unit(s)} 2160 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1850 0 0 {name=MS3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 2120 1820 0 0 {name=l290 sig_type=std_logic lab=u3}
C {lab_pin.sym} 2080 1850 2 0 {name=l291 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 2120 1880 0 0 {name=l292 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2120 1850 0 0 {name=l293 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1700 0 0 {name=MU4 l=0.5u w=96u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.84p ad=18.24p ps=118.84u pd=114.24u}
C {lab_pin.sym} 2620 1670 0 0 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 1700 2 0 {name=l296 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 2620 1730 0 0 {name=l297 sig_type=std_logic lab=u4}
C {lab_pin.sym} 2620 1700 0 0 {name=l298 sig_type=std_logic lab=VDD}
T {MU4: 16 unit(s)} 2660 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1850 0 0 {name=MS4 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 2620 1820 0 0 {name=l301 sig_type=std_logic lab=u4}
C {lab_pin.sym} 2580 1850 2 0 {name=l302 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 2620 1880 0 0 {name=l303 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2620 1850 0 0 {name=l304 sig_type=std_logic lab=VDD}
T {Fold 1:1 into the vbp diode; the top source in vco_core is two copies of MVP (ratio 2).} 0 2070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2150 0 0 {name=MF1 l=4u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=63.8p ad=60.8p ps=352.76u pd=332.16u}
C {lab_pin.sym} 20 2120 0 0 {name=l307 sig_type=std_logic lab=fold}
C {lab_pin.sym} -20 2150 2 0 {name=l308 sig_type=std_logic lab=fold}
C {lab_pin.sym} 20 2180 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2150 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {MF1: W=320u L=4u: fold diode, strong inversion; L long for flicker at 100 kHz} 60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2150 0 0 {name=MF2 l=4u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=63.8p ad=60.8p ps=352.76u pd=332.16u}
C {lab_pin.sym} 720 2120 0 0 {name=l313 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 2150 2 0 {name=l314 sig_type=std_logic lab=fold}
C {lab_pin.sym} 720 2180 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2150 0 0 {name=l316 sig_type=std_logic lab=VSS}
T {MF2: same as MF1 (1:1)} 760 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2150 0 0 {name=MVP l=2u w=2560u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=489.4p ad=486.4p ps=2677.88u pd=2657.28u}
C {lab_pin.sym} 1420 2120 0 0 {name=l319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 2150 2 0 {name=l320 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 2180 0 0 {name=l321 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 2150 0 0 {name=l322 sig_type=std_logic lab=VDD}
T {MVP: W=2560u L=2u ng=256: vbp diode, 1.6 mA at code 31 in weak inversion; a copy keeps 95% of its current down to V_SD = 0.143 V; L=2u for flicker (26 pA/rtHz a copy at 100 kHz against 63 at L=0.5u). vco_core top source = two copies} 1460 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2150 0 0 {name=MVU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 2120 0 0 {name=l325 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 2150 2 0 {name=l326 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 2180 0 0 {name=l327 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 2150 0 0 {name=l328 sig_type=std_logic lab=VDD}
T {MVU: W=2u L=0.13u: vbp to VDD when en is low (top source off)} 2160 2130 0 0 0.2 0.2 {}
