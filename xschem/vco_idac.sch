v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_idac: 5-bit PMOS current DAC, fold and vbp diode, vbn bias} 0 -400 0 0 0.4 0.4 {}
T {Written by xschem/gen/idac.tcl: edit the script, then run it again.} 0 -350 0 0 0.25 0.25 {}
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
C {ipin.sym} -400 30 0 0 {name=p12 lab=band}
T {Enable: enb from an inverter. NAND(d_k, en) drives the PMOS switch of bit k (low is on).} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MEP l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 20 170 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 200 2 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 200 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {MEP: drives the base switch, the gate of the vbn TG and the base's feed-forward capacitor CFFB (some 14 pF) in a few ns} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MEN l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 20 270 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 2 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 300 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MNPA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 230 0 0 {name=l26 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 580 200 2 0 {name=l27 sig_type=std_logic lab=d0}
C {lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MNPB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 170 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 230 0 0 {name=l31 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 780 200 2 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 200 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNNA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 270 0 0 {name=l35 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 620 330 0 0 {name=l36 sig_type=std_logic lab=x0}
C {lab_pin.sym} 580 300 2 0 {name=l37 sig_type=std_logic lab=d0}
C {lab_pin.sym} 620 300 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNNB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 370 0 0 {name=l40 sig_type=std_logic lab=x0}
C {lab_pin.sym} 620 430 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 400 2 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 400 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MNPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1120 170 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 230 0 0 {name=l46 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1080 200 2 0 {name=l47 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MNPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1320 170 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 230 0 0 {name=l51 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1280 200 2 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 200 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MNNA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1120 270 0 0 {name=l55 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1120 330 0 0 {name=l56 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1080 300 2 0 {name=l57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 300 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MNNB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1120 370 0 0 {name=l60 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1120 430 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 400 2 0 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MNPA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 170 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 230 0 0 {name=l66 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1580 200 2 0 {name=l67 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1620 200 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MNPB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1820 170 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 230 0 0 {name=l71 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1780 200 2 0 {name=l72 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 200 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNNA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 270 0 0 {name=l75 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1620 330 0 0 {name=l76 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1580 300 2 0 {name=l77 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1620 300 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNNB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 370 0 0 {name=l80 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1620 430 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 400 2 0 {name=l82 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 400 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MNPA3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2120 170 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 230 0 0 {name=l86 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 2080 200 2 0 {name=l87 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2120 200 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MNPB3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2320 170 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 230 0 0 {name=l91 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 2280 200 2 0 {name=l92 sig_type=std_logic lab=en}
C {lab_pin.sym} 2320 200 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MNNA3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2120 270 0 0 {name=l95 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 2120 330 0 0 {name=l96 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2080 300 2 0 {name=l97 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2120 300 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MNNB3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2120 370 0 0 {name=l100 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2120 430 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 400 2 0 {name=l102 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 400 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=MNPA4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 2620 170 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 230 0 0 {name=l106 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 2580 200 2 0 {name=l107 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2620 200 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {MNPA4: NAND scaled with the bit, so that a bit that turns off moves as fast as one that turns on, even at ss_hot} 2660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MNPB4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 2820 170 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 230 0 0 {name=l112 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 2780 200 2 0 {name=l113 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 200 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MNNA4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 2620 270 0 0 {name=l116 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 2620 330 0 0 {name=l117 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2580 300 2 0 {name=l118 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2620 300 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MNNB4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 2620 370 0 0 {name=l121 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2620 430 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 400 2 0 {name=l123 sig_type=std_logic lab=en}
C {lab_pin.sym} 2620 400 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {Reference: iref always flows in MREF. vbn follows it through a TG while en is high and is pulled to VSS while en is low.} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MREF l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 670 0 0 {name=l127 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 730 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 700 2 0 {name=l129 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 700 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {MREF: 20 uA diode that every vbn mirror copies} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 670 0 0 {name=l133 sig_type=std_logic lab=iref}
C {lab_pin.sym} 720 730 0 0 {name=l134 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 700 2 0 {name=l135 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 700 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 770 0 0 {name=l138 sig_type=std_logic lab=iref}
C {lab_pin.sym} 720 830 0 0 {name=l139 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 800 2 0 {name=l140 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 800 0 0 {name=l141 sig_type=std_logic lab=VDD}
T {MTP: conducts at ss_cold, where the NMOS half is weak} 760 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 670 0 0 {name=l144 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 730 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 700 2 0 {name=l146 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 700 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {Band: band 1 (1.19 to 1.27 GHz) has about 1.14 times the swing per current of band 0 (its R_p = Q w L is higher), so its replica current is 7/8 of band 0's: one LSB stays under 17 mV of swing in both bands while code 31 still clears the trip at the slow corners and code 0 stays under it at the fast one. A band change moves the filtered gate by some 20 mV, which settles with the filter's RC (about 200 us) before a search gives its final code.} 0 940 0 0 0.3 0.3 {}
T {DAC bias: the 20 uA reference is copied to the degenerated replica MBP through a sink MBU in weak inversion, because MBP's drain sits only about 0.2 V above VSS at 1.08 V and 125 C, where a copy of MREF's density would be in triode. These legs stay on while en is low so that the filter stays charged.} 0 980 0 0 0.3 0.3 {}
T {Filter: about 1.0 Mohm of rhigh and 206 pF of cmim, a pole near 0.8 kHz. rhigh falls with temperature, so the drop that the units' gate leakage makes stays small at 125 C, and it carries no leakage of its own as MOS resistors do.} 0 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MBS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1320 0 0 {name=l152 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 20 1380 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1350 2 0 {name=l154 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1350 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {MBS: copy of MREF, drain near VDD - 0.6 V as MREF's} 60 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1350 0 0 {name=MBQ l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} -580 1320 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 1380 0 0 {name=l159 sig_type=std_logic lab=vbq}
C {lab_pin.sym} -620 1350 2 0 {name=l160 sig_type=std_logic lab=vbq}
C {lab_pin.sym} -580 1350 0 0 {name=l161 sig_type=std_logic lab=VDD}
T {MBQ: wide, so that MBS sees about the drain voltage of MREF; L 2u for flicker, which the bias filter passes at about 1/130 at 100 kHz to some 150 times the current} -540 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1550 0 0 {name=MBR l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} -580 1520 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 1580 0 0 {name=l165 sig_type=std_logic lab=vbt}
C {lab_pin.sym} -620 1550 2 0 {name=l166 sig_type=std_logic lab=vbq}
C {lab_pin.sym} -580 1550 0 0 {name=l167 sig_type=std_logic lab=VDD}
T {MBR: half of MBQ, 10 uA} -540 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1550 0 0 {name=MBT l=4u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.64u pd=83.04u}
C {lab_pin.sym} -180 1520 0 0 {name=l170 sig_type=std_logic lab=vbt}
C {lab_pin.sym} -180 1580 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 1550 2 0 {name=l172 sig_type=std_logic lab=vbt}
C {lab_pin.sym} -180 1550 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {MBT: weak inversion, so that MBU saturates near 0.1 V} -140 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=MBU l=4u w=119u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=25.16p ad=22.61p ps=141.92u pd=124.32u}
C {lab_pin.sym} 20 1520 0 0 {name=l176 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 20 1580 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1550 2 0 {name=l178 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 20 1550 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {MBU: 14 fingers of 8.5u: 1.4875 times MBT, 14.9 uA, always on} 60 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1550 0 0 {name=MBV l=4u w=17u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.78p ad=3.23p ps=35.36u pd=17.76u}
C {lab_pin.sym} -980 1520 0 0 {name=l182 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} -980 1580 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1020 1550 2 0 {name=l184 sig_type=std_logic lab=vbv}
C {lab_pin.sym} -980 1550 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {MBV: 2 more fingers on in band 0: 17.0 uA there, 14.9 in band 1 (7 to 8)} -940 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 1550 0 0 {name=MBX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -1380 1520 0 0 {name=l188 sig_type=std_logic lab=vbt}
C {lab_pin.sym} -1380 1580 0 0 {name=l189 sig_type=std_logic lab=vbv}
C {lab_pin.sym} -1420 1550 2 0 {name=l190 sig_type=std_logic lab=bandb}
C {lab_pin.sym} -1380 1550 0 0 {name=l191 sig_type=std_logic lab=VSS}
T {MBX: passes vbt to MBV's gate in band 0} -1340 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 1700 0 0 {name=MBY l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -1380 1670 0 0 {name=l194 sig_type=std_logic lab=vbv}
C {lab_pin.sym} -1380 1730 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1420 1700 2 0 {name=l196 sig_type=std_logic lab=band}
C {lab_pin.sym} -1380 1700 0 0 {name=l197 sig_type=std_logic lab=VSS}
T {MBY: holds MBV off in band 1} -1340 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 1450 0 0 {name=MBIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -1780 1420 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1780 1480 0 0 {name=l201 sig_type=std_logic lab=bandb}
C {lab_pin.sym} -1820 1450 2 0 {name=l202 sig_type=std_logic lab=band}
C {lab_pin.sym} -1780 1450 0 0 {name=l203 sig_type=std_logic lab=VDD}
T {MBIP: band inverter} -1740 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 1550 0 0 {name=MBIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -1780 1520 0 0 {name=l206 sig_type=std_logic lab=bandb}
C {lab_pin.sym} -1780 1580 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1820 1550 2 0 {name=l208 sig_type=std_logic lab=band}
C {lab_pin.sym} -1780 1550 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MBP l=0.7u w=6.16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.0944p ad=2.0944p ps=13u pd=13u}
C {lab_pin.sym} 20 1070 0 0 {name=l211 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 20 1130 0 0 {name=l212 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} -20 1100 2 0 {name=l213 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 20 1100 0 0 {name=l214 sig_type=std_logic lab=sbp}
T {MBP: replica over 3 resistors in series, in its own n-well as the units. A unit has 0.92 times its W per resistor and the inverse in R, so it carries 2.76 times its current at the same drops.} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1100 0 0 {name=MSR l=0.13u w=2.6667u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9067p ad=0.9067p ps=6.0133u pd=6.0133u}
C {lab_pin.sym} -380 1070 0 0 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 1130 0 0 {name=l218 sig_type=std_logic lab=tbp}
C {lab_pin.sym} -420 1100 2 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 1100 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {MSR: replica of a unit's switch, always on} -340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 1200 0 0 {name=RBP1 w=2u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 1170 0 0 {name=l223 sig_type=std_logic lab=tbp}
C {lab_pin.sym} -200 1230 0 0 {name=l224 sig_type=std_logic lab=rb1}
T {RBP1: as wide as a unit's resistor, so the contact resistance tracks} -160 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -350 1200 0 0 {name=RBP2 w=2u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -350 1170 0 0 {name=l227 sig_type=std_logic lab=rb1}
C {lab_pin.sym} -350 1230 0 0 {name=l228 sig_type=std_logic lab=rb2}
C {sg13g2_pr/rppd.sym} -500 1200 0 0 {name=RBP3 w=2u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 1170 0 0 {name=l230 sig_type=std_logic lab=rb2}
C {lab_pin.sym} -500 1230 0 0 {name=l231 sig_type=std_logic lab=sbp}
C {sg13g2_pr/rhigh.sym} 700 1100 0 0 {name=RF1 w=0.5u l=338u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1070 0 0 {name=l233 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 700 1130 0 0 {name=l234 sig_type=std_logic lab=vbpf}
C {sg13g2_pr/cap_cmim.sym} 700 1350 0 0 {name=CF1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1320 0 0 {name=l236 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 700 1380 0 0 {name=l237 sig_type=std_logic lab=VDD}
T {CF1: 28 of 70u x 70u, referred to VDD so that the units' gate drive is held} 740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 1350 0 0 {name=CF2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 950 1320 0 0 {name=l240 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 950 1380 0 0 {name=l241 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 1350 0 0 {name=CF3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1320 0 0 {name=l243 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1200 1380 0 0 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1450 1350 0 0 {name=CF4 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 1320 0 0 {name=l246 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1450 1380 0 0 {name=l247 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1700 1350 0 0 {name=CF5 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1320 0 0 {name=l249 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1700 1380 0 0 {name=l250 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1950 1350 0 0 {name=CF6 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 1320 0 0 {name=l252 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1950 1380 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2200 1350 0 0 {name=CF7 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1320 0 0 {name=l255 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 2200 1380 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2450 1350 0 0 {name=CF8 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 2450 1320 0 0 {name=l258 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 2450 1380 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2700 1350 0 0 {name=CF9 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1320 0 0 {name=l261 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 2700 1380 0 0 {name=l262 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2950 1350 0 0 {name=CF10 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 2950 1320 0 0 {name=l264 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 2950 1380 0 0 {name=l265 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3200 1350 0 0 {name=CF11 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1320 0 0 {name=l267 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 3200 1380 0 0 {name=l268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3450 1350 0 0 {name=CF12 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 3450 1320 0 0 {name=l270 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 3450 1380 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3700 1350 0 0 {name=CF13 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 1320 0 0 {name=l273 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 3700 1380 0 0 {name=l274 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3950 1350 0 0 {name=CF14 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 3950 1320 0 0 {name=l276 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 3950 1380 0 0 {name=l277 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 4200 1350 0 0 {name=CF15 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1320 0 0 {name=l279 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 4200 1380 0 0 {name=l280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 4450 1350 0 0 {name=CF16 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 4450 1320 0 0 {name=l282 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 4450 1380 0 0 {name=l283 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 4700 1350 0 0 {name=CF17 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 4700 1320 0 0 {name=l285 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 4700 1380 0 0 {name=l286 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 4950 1350 0 0 {name=CF18 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 4950 1320 0 0 {name=l288 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 4950 1380 0 0 {name=l289 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 5200 1350 0 0 {name=CF19 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 5200 1320 0 0 {name=l291 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 5200 1380 0 0 {name=l292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 5450 1350 0 0 {name=CF20 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 5450 1320 0 0 {name=l294 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 5450 1380 0 0 {name=l295 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 5700 1350 0 0 {name=CF21 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 5700 1320 0 0 {name=l297 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 5700 1380 0 0 {name=l298 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 5950 1350 0 0 {name=CF22 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 5950 1320 0 0 {name=l300 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 5950 1380 0 0 {name=l301 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 6200 1350 0 0 {name=CF23 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 6200 1320 0 0 {name=l303 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 6200 1380 0 0 {name=l304 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 6450 1350 0 0 {name=CF24 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 6450 1320 0 0 {name=l306 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 6450 1380 0 0 {name=l307 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 6700 1350 0 0 {name=CF25 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 6700 1320 0 0 {name=l309 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 6700 1380 0 0 {name=l310 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 6950 1350 0 0 {name=CF26 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 6950 1320 0 0 {name=l312 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 6950 1380 0 0 {name=l313 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 7200 1350 0 0 {name=CF27 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 7200 1320 0 0 {name=l315 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 7200 1380 0 0 {name=l316 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 7450 1350 0 0 {name=CF28 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 7450 1320 0 0 {name=l318 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 7450 1380 0 0 {name=l319 sig_type=std_logic lab=VDD}
T {DAC: a unit is a PMOS W=17.01u L=0.7u over an rppd of 5.4 kohm, about 47 uA with 252 mV across the resistor in band 0, 7/8 of that in band 1. The resistor sets the current, so the units' flicker and the filter's noise reach the output divided by about three. L is 0.7u for flicker, whose current noise falls as 1/L^2 at a fixed W/L; the units' gate area sets their leakage's drop across the filter resistor, under 5 mV at 1.32 V and 125 C. Bit k has 2^k units, the base 24.} 0 1620 0 0 0.3 0.3 {}
T {Each bit is switched between VDD and its resistor, not at the drain: an idle unit then floats toward cut-off instead of filling its channel, so toggling a bit moves little charge on the filtered gate, whose RC takes some 200 us to give it back.} 0 1660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MSB l=0.13u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=38.88p ad=36.48p ps=217.72u pd=201.12u}
C {lab_pin.sym} 20 1670 0 0 {name=l323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1730 0 0 {name=l324 sig_type=std_logic lab=tB}
C {lab_pin.sym} -20 1700 2 0 {name=l325 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1700 0 0 {name=l326 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} -200 1800 0 0 {name=RUB w=48u l=41.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 1770 0 0 {name=l328 sig_type=std_logic lab=tB}
C {lab_pin.sym} -200 1830 0 0 {name=l329 sig_type=std_logic lab=sB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MUB l=0.7u w=408.24u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=79.2666p ad=77.5656p ps=447.54u pd=435.6u}
C {lab_pin.sym} 20 1870 0 0 {name=l331 sig_type=std_logic lab=sB}
C {lab_pin.sym} 20 1930 0 0 {name=l332 sig_type=std_logic lab=fold}
C {lab_pin.sym} -20 1900 2 0 {name=l333 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 1900 0 0 {name=l334 sig_type=std_logic lab=sB}
T {MUB: 24 units, on whenever en is high. Each bit has its own n-well tied to its sources: the body effect would add some 50 mV to the gate drive, and the replica's sink needs that headroom at 1.08 V and 125 C.} 60 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1900 0 0 {name=MDB l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 270 1870 0 0 {name=l337 sig_type=std_logic lab=sB}
C {lab_pin.sym} 270 1930 0 0 {name=l338 sig_type=std_logic lab=fold}
C {lab_pin.sym} 230 1900 2 0 {name=l339 sig_type=std_logic lab=enb}
C {lab_pin.sym} 270 1900 0 0 {name=l340 sig_type=std_logic lab=VSS}
T {MDB: ties an idle unit's source to its drain, so it stops at once instead of draining its source node into the fold for some 30 ns} 310 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1700 0 0 {name=MS0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 1670 0 0 {name=l343 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1730 0 0 {name=l344 sig_type=std_logic lab=t0}
C {lab_pin.sym} 580 1700 2 0 {name=l345 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 620 1700 0 0 {name=l346 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=RU0 w=2u l=41.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1770 0 0 {name=l348 sig_type=std_logic lab=t0}
C {lab_pin.sym} 400 1830 0 0 {name=l349 sig_type=std_logic lab=s0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=MU0 l=0.7u w=17.01u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.0824p ad=4.0824p ps=24.12u pd=24.12u}
C {lab_pin.sym} 620 1870 0 0 {name=l351 sig_type=std_logic lab=s0}
C {lab_pin.sym} 620 1930 0 0 {name=l352 sig_type=std_logic lab=fold}
C {lab_pin.sym} 580 1900 2 0 {name=l353 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 620 1900 0 0 {name=l354 sig_type=std_logic lab=s0}
T {MU0: 1 unit} 660 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1900 0 0 {name=MD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 870 1870 0 0 {name=l357 sig_type=std_logic lab=s0}
C {lab_pin.sym} 870 1930 0 0 {name=l358 sig_type=std_logic lab=fold}
C {lab_pin.sym} 830 1900 2 0 {name=l359 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 870 1900 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1700 0 0 {name=MS1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 1220 1670 0 0 {name=l362 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1730 0 0 {name=l363 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1180 1700 2 0 {name=l364 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1220 1700 0 0 {name=l365 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=RU1 w=4u l=41.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1770 0 0 {name=l367 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1000 1830 0 0 {name=l368 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=MU1 l=0.7u w=34.02u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.1648p ad=6.4638p ps=48.24u pd=36.3u}
C {lab_pin.sym} 1220 1870 0 0 {name=l370 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1220 1930 0 0 {name=l371 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1180 1900 2 0 {name=l372 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1220 1900 0 0 {name=l373 sig_type=std_logic lab=s1}
T {MU1: 2 units} 1260 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1900 0 0 {name=MD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1470 1870 0 0 {name=l376 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1470 1930 0 0 {name=l377 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1430 1900 2 0 {name=l378 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1470 1900 0 0 {name=l379 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1700 0 0 {name=MS2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 1820 1670 0 0 {name=l381 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1730 0 0 {name=l382 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1780 1700 2 0 {name=l383 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1820 1700 0 0 {name=l384 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1600 1800 0 0 {name=RU2 w=8u l=41.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l386 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1600 1830 0 0 {name=l387 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1900 0 0 {name=MU2 l=0.7u w=68.04u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.6286p ad=12.9276p ps=84.54u pd=72.6u}
C {lab_pin.sym} 1820 1870 0 0 {name=l389 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1820 1930 0 0 {name=l390 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1780 1900 2 0 {name=l391 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1820 1900 0 0 {name=l392 sig_type=std_logic lab=s2}
T {MU2: 4 units} 1860 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1900 0 0 {name=MD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2070 1870 0 0 {name=l395 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2070 1930 0 0 {name=l396 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2030 1900 2 0 {name=l397 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 2070 1900 0 0 {name=l398 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1700 0 0 {name=MS3 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.56p ad=12.16p ps=83.64u pd=67.04u}
C {lab_pin.sym} 2420 1670 0 0 {name=l400 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 1730 0 0 {name=l401 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2380 1700 2 0 {name=l402 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 2420 1700 0 0 {name=l403 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2200 1800 0 0 {name=RU3 w=16u l=41.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1770 0 0 {name=l405 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2200 1830 0 0 {name=l406 sig_type=std_logic lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1900 0 0 {name=MU3 l=0.7u w=136.08u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=27.5562p ad=25.8552p ps=157.14u pd=145.2u}
C {lab_pin.sym} 2420 1870 0 0 {name=l408 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2420 1930 0 0 {name=l409 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2380 1900 2 0 {name=l410 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 2420 1900 0 0 {name=l411 sig_type=std_logic lab=s3}
T {MU3: 8 units} 2460 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 1900 0 0 {name=MD3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2670 1870 0 0 {name=l414 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2670 1930 0 0 {name=l415 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2630 1900 2 0 {name=l416 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 2670 1900 0 0 {name=l417 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1700 0 0 {name=MS4 l=0.13u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.72p ad=24.32p ps=150.68u pd=134.08u}
C {lab_pin.sym} 3020 1670 0 0 {name=l419 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 1730 0 0 {name=l420 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2980 1700 2 0 {name=l421 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 3020 1700 0 0 {name=l422 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2800 1800 0 0 {name=RU4 w=32u l=41.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1770 0 0 {name=l424 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2800 1830 0 0 {name=l425 sig_type=std_logic lab=s4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1900 0 0 {name=MU4 l=0.7u w=272.16u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=53.4114p ad=51.7104p ps=302.34u pd=290.4u}
C {lab_pin.sym} 3020 1870 0 0 {name=l427 sig_type=std_logic lab=s4}
C {lab_pin.sym} 3020 1930 0 0 {name=l428 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2980 1900 2 0 {name=l429 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 3020 1900 0 0 {name=l430 sig_type=std_logic lab=s4}
T {MU4: 16 units} 3060 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 1900 0 0 {name=MD4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3270 1870 0 0 {name=l433 sig_type=std_logic lab=s4}
C {lab_pin.sym} 3270 1930 0 0 {name=l434 sig_type=std_logic lab=fold}
C {lab_pin.sym} 3230 1900 2 0 {name=l435 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 3270 1900 0 0 {name=l436 sig_type=std_logic lab=VSS}
T {Fold 1:1 into the vbp diode. The diode is two copies of the core's top source device, so the mirror ratio is 1 and the diode's noise reaches the output once.} 0 2070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2150 0 0 {name=MF1 l=6u w=840u ng=84 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=162.6p ad=159.6p ps=892.52u pd=871.92u}
C {lab_pin.sym} 20 2120 0 0 {name=l439 sig_type=std_logic lab=fold}
C {lab_pin.sym} 20 2180 0 0 {name=l440 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2150 2 0 {name=l441 sig_type=std_logic lab=fold}
C {lab_pin.sym} 20 2150 0 0 {name=l442 sig_type=std_logic lab=VSS}
T {MF1: L long for flicker at 100 kHz, whose current noise falls as 1/L^2 at a fixed W/L. Its gate area sets the fold pole, about 6 ns.} 60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2150 0 0 {name=MF2 l=6u w=840u ng=84 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=162.6p ad=159.6p ps=892.52u pd=871.92u}
C {lab_pin.sym} 720 2120 0 0 {name=l445 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 2180 0 0 {name=l446 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 2150 2 0 {name=l447 sig_type=std_logic lab=fold}
C {lab_pin.sym} 720 2150 0 0 {name=l448 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2150 0 0 {name=MVP1 l=2.5u w=2560u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=489.4p ad=486.4p ps=2677.88u pd=2657.28u}
C {lab_pin.sym} 1420 2120 0 0 {name=l450 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2180 0 0 {name=l451 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 2150 2 0 {name=l452 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 2150 0 0 {name=l453 sig_type=std_logic lab=VDD}
T {MVP1: same as XMT1 and XMT2 in vco_core} 1460 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2150 0 0 {name=MVP2 l=2.5u w=2560u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=489.4p ad=486.4p ps=2677.88u pd=2657.28u}
C {lab_pin.sym} 2120 2120 0 0 {name=l456 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 2180 0 0 {name=l457 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2080 2150 2 0 {name=l458 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 2150 0 0 {name=l459 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2150 0 0 {name=MVU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2820 2120 0 0 {name=l461 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 2180 0 0 {name=l462 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2780 2150 2 0 {name=l463 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 2150 0 0 {name=l464 sig_type=std_logic lab=VDD}
T {MVU: vbp to VDD while en is low} 2860 2130 0 0 0.2 0.2 {}
T {Feed-forward: the switch drive of bit k steps vbp through 2^k cmim units of 19.6u x 19.6u, and enb, when en rises, through the base's 24, so vbp's own pole (some 9 ns) only has to close what is left. Their size follows vbp's gate area. vbp moves by n kT/q per e-fold of current, so one size is short at 125 C and long at -40 C. It is set so that the down step settles in about the same time at ss_hot and at ss_cold.} 0 2370 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2450 0 0 {name=CFF0 model=cap_cmim w=19.6u l=19.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2420 0 0 {name=l468 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 0 2480 0 0 {name=l469 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 400 2450 0 0 {name=CFF1 model=cap_cmim w=19.6u l=39.2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2420 0 0 {name=l471 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 400 2480 0 0 {name=l472 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 800 2450 0 0 {name=CFF2 model=cap_cmim w=19.6u l=78.4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2420 0 0 {name=l474 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 800 2480 0 0 {name=l475 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 1200 2450 0 0 {name=CFF3 model=cap_cmim w=19.6u l=156.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2420 0 0 {name=l477 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1200 2480 0 0 {name=l478 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 1600 2450 0 0 {name=CFF4A model=cap_cmim w=19.6u l=156.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2420 0 0 {name=l480 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1600 2480 0 0 {name=l481 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 1680 2450 0 0 {name=CFF4B model=cap_cmim w=19.6u l=156.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 2420 0 0 {name=l483 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1680 2480 0 0 {name=l484 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 2000 2450 0 0 {name=CFFBA model=cap_cmim w=19.6u l=235.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2420 0 0 {name=l486 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2000 2480 0 0 {name=l487 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 2080 2450 0 0 {name=CFFBB model=cap_cmim w=19.6u l=235.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 2420 0 0 {name=l489 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2080 2480 0 0 {name=l490 sig_type=std_logic lab=vbp}
T {CFFB: the base's 24 units, stepped by enb when en rises: vbp starts at VDD and has some 0.5 V to fall before the top source conducts} 2120 2440 0 0 0.2 0.2 {}
