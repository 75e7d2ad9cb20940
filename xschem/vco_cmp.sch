v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_cmp: PMOS-input OTA with diode loads and a current-mirror output; out rises when inp > inn} -400 -260 0 0 0.4 0.4 {}
T {Gain over 40 dB at the kit inverter's trip keeps the offset under 1 mV.} -400 -220 0 0 0.25 0.25 {}
C {iopin.sym} -380 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -70 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -20 0 0 {name=p3 lab=inp}
C {ipin.sym} -380 10 0 0 {name=p4 lab=inn}
C {ipin.sym} -380 40 0 0 {name=p5 lab=vbn}
C {opin.sym} -340 90 0 0 {name=p6 lab=out}

T {Tail bias from vbn} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=l2 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=pb}
N 20 50 20 70 {lab=pb}
N -20 0 -40 0 {lab=pb}
N -40 0 -40 50 {lab=pb}
N -40 50 20 50 {lab=pb}
C {lab_pin.sym} -40 50 0 0 {name=l3 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -20 100 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 130 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 2 0 {name=l6 sig_type=std_logic lab=VSS}
T {MB1 1u/1u: one vbn unit, 10 uA
MB2 4u/1u: diode for MT} -160 150 0 0 0.2 0.2 {}

T {Input pair and diode loads} 120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MT l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.36p ps=17.36u pd=8.68u}
C {lab_pin.sym} 220 -30 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=pb}
T {MT 8u/1u: 20 uA tail, V_SD 0.1 V at ss_cold} 240 -40 0 0 0.2 0.2 {}
N 220 30 220 60 {lab=tail}
N 220 60 160 60 {lab=tail}
N 160 60 160 70 {lab=tail}
N 220 60 280 60 {lab=tail}
N 280 60 280 70 {lab=tail}
C {lab_pin.sym} 220 60 2 0 {name=l10 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 100 0 0 {name=M1 l=0.5u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=8.16p ps=66.72u pd=50.04u}
C {lab_pin.sym} 120 100 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 160 100 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 1 {name=M2 l=0.5u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=8.16p ps=66.72u pd=50.04u}
C {lab_pin.sym} 320 100 2 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {M1, M2 48u/0.5u: weak inversion,
0.64 mV offset at 1 sigma} 340 40 0 0 0.2 0.2 {}
N 160 130 160 160 {lab=xa}
N 160 160 160 190 {lab=xa}
N 120 220 100 220 {lab=xa}
N 100 220 100 160 {lab=xa}
N 100 160 160 160 {lab=xa}
C {lab_pin.sym} 100 160 0 0 {name=l15 sig_type=std_logic lab=xa}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 220 0 0 {name=M3 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 160 250 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 220 2 0 {name=l17 sig_type=std_logic lab=VSS}
N 280 130 280 160 {lab=xb}
N 280 160 280 190 {lab=xb}
N 320 220 340 220 {lab=xb}
N 340 220 340 160 {lab=xb}
N 340 160 280 160 {lab=xb}
C {lab_pin.sym} 340 160 2 0 {name=l18 sig_type=std_logic lab=xb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 1 {name=M4 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 280 250 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 220 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 220 0 0 {name=M3X l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 480 190 2 0 {name=l21 sig_type=std_logic lab=xa}
C {lab_pin.sym} 440 220 0 0 {name=l22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 480 250 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 220 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M4X l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 190 2 0 {name=l25 sig_type=std_logic lab=xb}
C {lab_pin.sym} 580 220 0 0 {name=l26 sig_type=std_logic lab=xa}
C {lab_pin.sym} 620 250 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 220 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {M3, M4 3u/1u diodes; M3X, M4X 2u/1u cross pair:
+4.4 dB of gain, loop gain 0.67 (no hysteresis)} 100 290 0 0 0.2 0.2 {}

T {Output mirror} 700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=M7 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.04p ps=25.36u pd=12.68u}
C {lab_pin.sym} 780 -30 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 2 0 {name=l30 sig_type=std_logic lab=VDD}
N 780 30 780 50 {lab=zp}
N 780 50 780 70 {lab=zp}
N 740 0 720 0 {lab=zp}
N 720 0 720 50 {lab=zp}
N 720 50 780 50 {lab=zp}
C {lab_pin.sym} 720 50 0 0 {name=l31 sig_type=std_logic lab=zp}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=M5 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.02p ps=13.36u pd=6.68u}
C {lab_pin.sym} 740 100 0 0 {name=l32 sig_type=std_logic lab=xb}
C {lab_pin.sym} 780 130 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 100 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=M8 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.04p ps=25.36u pd=12.68u}
C {lab_pin.sym} 940 -30 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 0 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 0 0 0 {name=l37 sig_type=std_logic lab=zp}
N 940 30 940 50 {lab=out}
N 940 50 940 70 {lab=out}
N 940 50 1000 50 {lab=out}
C {lab_pin.sym} 1000 50 2 0 {name=l38 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 100 0 0 {name=M6 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.02p ps=13.36u pd=6.68u}
C {lab_pin.sym} 900 100 0 0 {name=l39 sig_type=std_logic lab=xa}
C {lab_pin.sym} 940 130 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 100 2 0 {name=l41 sig_type=std_logic lab=VSS}
T {M5, M6 6u/1u: 12 uA a branch
M7, M8 12u/1u: headroom for M5 at 1.08 V} 700 170 0 0 0.2 0.2 {}
