v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_buf: CML LO buffer, AC-coupled, rppd loads, tail from vbn} 0 -400 0 0 0.4 0.4 {}
T {Typed out by xschem/gen/buf.py: edit the script, then run it again.} 0 -350 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -150 0 0 {name=p6 lab=lop}
C {opin.sym} -400 -120 0 0 {name=p7 lab=lon}
T {CML LO buffer: AC-coupled from the tank, gates biased from vb (about 0.75 V), tail 1.5 mA mirrored from vbn.} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RLP w=2u l=2.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 230 0 0 {name=l10 sig_type=std_logic lab=lop}
T {RLP: rppd W=2u L=2.3u: about 300 ohm; 0.75 mA gives 225 mV per side, 450 mV peak differential at full switching} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RLN w=2u l=2.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 230 0 0 {name=l14 sig_type=std_logic lab=lon}
T {RLN: same as RLP} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MP l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
C {lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=lon}
C {lab_pin.sym} -20 400 2 0 {name=l18 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {MP: W=30u L=0.13u: pair, 25 uA/um at 0.75 mA (gm/Id about 9); switches fully at about 0.28 V differential} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
C {lab_pin.sym} 420 370 0 0 {name=l23 sig_type=std_logic lab=lop}
C {lab_pin.sym} 380 400 2 0 {name=l24 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 430 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 400 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {MN: same as MP} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MT l=1u w=150u ng=75 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=28.8p ad=28.8p ps=180.8u pd=180.8u}
C {lab_pin.sym} 220 570 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 600 2 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 630 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {MT: W=150u L=1u ng=75: 75 unit fingers of the 2u/1u vbn diode, 1.5 mA} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 850 0 0 {name=CCP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 820 0 0 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 880 0 0 {name=l36 sig_type=std_logic lab=gp}
T {CCP: 11.5u x 11.5u, about 198 fF: in series with the pair gate (about 60 fF) it loads outp with under 60 fF and passes about 3/4 of the swing} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 850 0 0 {name=CCN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 820 0 0 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 880 0 0 {name=l40 sig_type=std_logic lab=gn}
T {CCN: same as CCP} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1050 0 0 {name=RBP w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1020 0 0 {name=l43 sig_type=std_logic lab=vb}
C {lab_pin.sym} 0 1080 0 0 {name=l44 sig_type=std_logic lab=gp}
T {RBP: rppd W=0.5u L=96u: about 50 kohm gate bias from vb; high-pass near 15 MHz} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1050 0 0 {name=RBN w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1020 0 0 {name=l47 sig_type=std_logic lab=vb}
C {lab_pin.sym} 400 1080 0 0 {name=l48 sig_type=std_logic lab=gn}
T {RBN: same as RBP} 440 1040 0 0 0.2 0.2 {}
T {vb: a replica of the pair at its current density plus 20 uA in RS, so the tail keeps about 0.25 V of V_DS at every corner.} 0 1270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=MBS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1520 0 0 {name=l52 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 1550 2 0 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1580 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1550 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {MBS: W=2u L=1u: copy of the vbn diode, 20 uA} 60 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1350 0 0 {name=MBD l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 20 1320 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1350 2 0 {name=l59 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1380 0 0 {name=l60 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1350 0 0 {name=l61 sig_type=std_logic lab=VDD}
T {MBD: W=8u L=1u: PMOS diode, 2.5 uA/um keeps V_SD,sat near 0.2 V} 60 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1350 0 0 {name=MBM l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 420 1320 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1350 2 0 {name=l65 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 1380 0 0 {name=l66 sig_type=std_logic lab=vb}
C {lab_pin.sym} 420 1350 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {MBM: same as MBD: 20 uA into the replica} 460 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1550 0 0 {name=MREP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 420 1520 0 0 {name=l70 sig_type=std_logic lab=vb}
C {lab_pin.sym} 380 1550 2 0 {name=l71 sig_type=std_logic lab=vb}
C {lab_pin.sym} 420 1580 0 0 {name=l72 sig_type=std_logic lab=rs}
C {lab_pin.sym} 420 1550 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {MREP: W=0.8u L=0.13u: pair replica, 25 uA/um like the pair} 460 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1680 0 0 {name=RS w=0.5u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1650 0 0 {name=l76 sig_type=std_logic lab=rs}
C {lab_pin.sym} 420 1710 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {RS: rppd W=0.5u L=24u: about 12.5 kohm, 0.25 V at 20 uA: the tail V_DS} 460 1670 0 0 0.2 0.2 {}
