v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_buf: CML LO buffer, AC-coupled from the tank, rppd loads, tail from vbn} -400 -260 0 0 0.4 0.4 {}
T {The pair's gates are biased from vb (about 0.75 V) because the tank's common mode leaves a DC-coupled tail no V_DS.} -400 -220 0 0 0.25 0.25 {}
C {iopin.sym} -380 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -70 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -20 0 0 {name=p3 lab=inp}
C {ipin.sym} -380 10 0 0 {name=p4 lab=inn}
C {ipin.sym} -380 40 0 0 {name=p5 lab=vbn}
C {opin.sym} -340 90 0 0 {name=p6 lab=lop}
C {opin.sym} -340 120 0 0 {name=p7 lab=lon}

T {Pair, loads and tail} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=RLN w=2u l=3.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=lon}
N 20 50 20 70 {lab=lon}
C {lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=lon}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MP l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
C {lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 100 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 220 0 0 0 {name=RLP w=2u l=3.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -30 2 0 {name=l5 sig_type=std_logic lab=VDD}
N 220 30 220 50 {lab=lop}
N 220 50 220 70 {lab=lop}
C {lab_pin.sym} 220 50 2 0 {name=l6 sig_type=std_logic lab=lop}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 1 {name=MN l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
C {lab_pin.sym} 260 100 2 0 {name=l7 sig_type=std_logic lab=gn}
C {lab_pin.sym} 220 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 20 130 20 160 {lab=tail}
N 20 160 120 160 {lab=tail}
N 220 130 220 160 {lab=tail}
N 220 160 120 160 {lab=tail}
N 120 160 120 170 {lab=tail}
C {lab_pin.sym} 120 160 2 0 {name=l9 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MT l=1u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.4p ad=15.4p ps=96.4u pd=96.4u}
C {lab_pin.sym} 80 200 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 230 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 200 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {RLP, RLN 500 ohm: 400 mV differential at full switching} -60 260 0 0 0.2 0.2 {}
T {MP, MN 30u/0.13u: fully switched at 0.2 V} -60 300 0 0 0.2 0.2 {}
T {MT 80u/1u: 40 vbn units, 0.8 mA} -60 340 0 0 0.2 0.2 {}

T {Coupling and gate bias} 380 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CCP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=inp}
N 420 30 420 60 {lab=gp}
C {lab_pin.sym} 420 60 0 0 {name=l14 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 420 90 0 0 {name=RBP w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 120 0 0 {name=l15 sig_type=std_logic lab=vb}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CCN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 2 0 {name=l16 sig_type=std_logic lab=inn}
N 520 30 520 60 {lab=gn}
C {lab_pin.sym} 520 60 2 0 {name=l17 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} 520 90 0 0 {name=RBN w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 120 2 0 {name=l18 sig_type=std_logic lab=vb}
T {CCP, CCN 0.2 pF: under 60 fF on the tank, 3/4 of the swing} 380 160 0 0 0.2 0.2 {}
T {RBP, RBN 50 kohm from vb: high-pass near 15 MHz} 380 200 0 0 0.2 0.2 {}

T {Gate bias vb} 660 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MBD l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 720 -30 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
N 720 30 720 50 {lab=pb}
N 720 50 720 70 {lab=pb}
N 680 0 660 0 {lab=pb}
N 660 0 660 50 {lab=pb}
N 660 50 720 50 {lab=pb}
C {lab_pin.sym} 660 50 0 0 {name=l21 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MBS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 680 100 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 130 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 100 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 0 {name=MBM l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 880 -30 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 0 0 0 {name=l27 sig_type=std_logic lab=pb}
N 880 30 880 50 {lab=vb}
N 880 50 880 70 {lab=vb}
N 840 100 820 100 {lab=vb}
N 820 100 820 50 {lab=vb}
N 820 50 880 50 {lab=vb}
C {lab_pin.sym} 820 50 0 0 {name=l28 sig_type=std_logic lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 100 0 0 {name=MREP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 880 100 2 0 {name=l29 sig_type=std_logic lab=VSS}
N 880 130 880 150 {lab=rs}
N 880 150 880 170 {lab=rs}
C {lab_pin.sym} 880 150 2 0 {name=l30 sig_type=std_logic lab=rs}
C {sg13g2_pr/rppd.sym} 880 200 0 0 {name=RS w=0.5u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 230 2 0 {name=l31 sig_type=std_logic lab=VSS}
T {vb: the pair's replica over RS, so the tail keeps 0.25 V of V_DS} 640 270 0 0 0.2 0.2 {}
T {MBS 2u/1u: 20 uA. MBD, MBM 8u/1u: V_SD,sat 0.2 V} 640 310 0 0 0.2 0.2 {}
T {MREP 0.8u/0.13u: 25 uA/um like the pair. RS 12.5 kohm: 0.25 V at 20 uA} 640 330 0 0 0.2 0.2 {}
