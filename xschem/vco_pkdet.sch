v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_pkdet: AC-coupled follower peak detector, replica follower and resistor-referred threshold} -400 -260 0 0 0.4 0.4 {}
T {vdet = vb + A/(2n) - V_GS(MFP), vthr = vb - V_GS(MR) + ithr R_T} -400 -220 0 0 0.25 0.25 {}
C {iopin.sym} -380 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -70 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -20 0 0 {name=p3 lab=outp}
C {ipin.sym} -380 10 0 0 {name=p4 lab=outn}
C {ipin.sym} -380 40 0 0 {name=p5 lab=vbn}
C {ipin.sym} -380 70 0 0 {name=p6 lab=ithr}
C {opin.sym} -340 120 0 0 {name=p7 lab=vdet}
C {opin.sym} -340 150 0 0 {name=p8 lab=vthr}

T {Bias} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=l2 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=nb1}
N 20 50 20 70 {lab=nb1}
N -20 0 -40 0 {lab=nb1}
N -40 0 -40 50 {lab=nb1}
N -40 50 20 50 {lab=nb1}
C {lab_pin.sym} -40 50 0 0 {name=l3 sig_type=std_logic lab=nb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -20 100 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 130 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 2 0 {name=l6 sig_type=std_logic lab=VSS}
T {MB1 1u/1u: one vbn unit, 10 uA} -160 150 0 0 0.2 0.2 {}
T {MB2, MB3 4u/1u: V_SD,sat 0.15 V} -160 170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 180 -30 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 0 0 0 {name=l9 sig_type=std_logic lab=nb1}
N 180 30 180 50 {lab=vbc}
N 180 50 180 70 {lab=vbc}
C {lab_pin.sym} 180 50 2 0 {name=l10 sig_type=std_logic lab=vbc}
C {sg13g2_pr/rppd.sym} 180 100 0 0 {name=RC w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RC 15.6 kohm: cascode bias, vb + 0.16 V} 260 60 0 0 0.2 0.2 {}
N 180 130 180 170 {lab=vb}
C {sg13g2_pr/rppd.sym} 180 200 0 0 {name=RB w=0.5u l=65u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RB 34 kohm: vb 0.63 V at tt} 260 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 170 0 0 {name=l11 sig_type=std_logic lab=vb}
N 180 170 260 170 {lab=vb}
N 180 230 180 250 {lab=nd}
N 180 250 180 270 {lab=nd}
N 140 300 120 300 {lab=nd}
N 120 300 120 250 {lab=nd}
N 120 250 180 250 {lab=nd}
C {lab_pin.sym} 120 250 0 0 {name=l53 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 300 0 0 {name=MD l=0.6u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.36p ps=17.36u pd=8.68u}
C {lab_pin.sym} 180 330 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 300 2 0 {name=l13 sig_type=std_logic lab=VSS}
T {MD 8u/0.6u: tracks the replica's V_GS} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=CB model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 260 230 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {CB 0.5 pF: vb quiet under the gate resistors} 280 240 0 0 0.2 0.2 {}

T {Followers and hold node} 380 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CCP model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l15 sig_type=std_logic lab=outp}
N 420 30 420 100 {lab=gp}
N 420 100 440 100 {lab=gp}
N 420 100 420 130 {lab=gp}
C {lab_pin.sym} 420 100 0 0 {name=l54 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 420 160 0 0 {name=RGP w=0.5u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 190 0 0 {name=l16 sig_type=std_logic lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MFP l=0.6u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=4.08p ps=34.72u pd=26.04u}
C {lab_pin.sym} 480 70 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 100 2 0 {name=l18 sig_type=std_logic lab=VSS}
N 480 130 480 180 {lab=vdet}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CCN model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l19 sig_type=std_logic lab=outn}
N 620 30 620 100 {lab=gn}
N 620 100 640 100 {lab=gn}
N 620 100 620 130 {lab=gn}
C {lab_pin.sym} 620 100 0 0 {name=l55 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} 620 160 0 0 {name=RGN w=0.5u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 190 0 0 {name=l20 sig_type=std_logic lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 100 0 0 {name=MFN l=0.6u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=4.08p ps=34.72u pd=26.04u}
C {lab_pin.sym} 680 70 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 100 2 0 {name=l22 sig_type=std_logic lab=VSS}
N 680 130 680 180 {lab=vdet}
N 480 180 580 180 {lab=vdet}
N 580 180 680 180 {lab=vdet}
N 680 180 760 180 {lab=vdet}
T {CCP, CCN 0.39 pF: 90 % of the swing, 43 fF on the tank} 380 -80 0 0 0.2 0.2 {}
T {RGP, RGN 20 kohm: 20 MHz corner (50 kohm settled too slowly)} 300 200 0 0 0.2 0.2 {}
T {MFP, MFN 24u/0.6u: 3 mV of A at 1 sigma} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 210 0 0 {name=MSB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 210 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 240 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 210 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 210 0 0 {name=CH model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 760 240 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 180 2 0 {name=l27 sig_type=std_logic lab=vdet}
T {MSB 1u/1u, CH 2 pF: 10 uA bleed,
5 mV/ns fall, 1 mV ripple} 440 260 0 0 0.2 0.2 {}

T {Replica and threshold} 880 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 100 0 0 {name=MR l=0.6u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=4.08p ps=34.72u pd=26.04u}
C {lab_pin.sym} 940 70 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 100 0 0 {name=l29 sig_type=std_logic lab=vb}
C {lab_pin.sym} 940 100 2 0 {name=l30 sig_type=std_logic lab=VSS}
N 940 130 940 170 {lab=nrs}
N 940 170 940 210 {lab=nrs}
N 940 170 1040 170 {lab=nrs}
C {lab_pin.sym} 940 170 0 0 {name=l56 sig_type=std_logic lab=nrs}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 240 0 0 {name=MSR l=1u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.748p ad=0.748p ps=5.08u pd=5.08u}
C {lab_pin.sym} 900 240 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940 270 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 240 2 0 {name=l33 sig_type=std_logic lab=VSS}
T {MR 24u/0.6u: the followers' twin
MSR 2.2u/1u: 22 uA, the density of a flat trip over temperature} 780 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 40 0 0 {name=MP2 l=8u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=8.16p ps=63.4u pd=50.72u}
C {lab_pin.sym} 1040 10 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 40 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 40 0 0 {name=l36 sig_type=std_logic lab=np}
N 1040 70 1040 90 {lab=vthr}
N 1040 90 1040 110 {lab=vthr}
N 1040 90 1120 90 {lab=vthr}
C {sg13g2_pr/rppd.sym} 1040 140 0 0 {name=RT w=0.5u l=40.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1040 170 1040 210 {lab=nrs}
C {sg13g2_pr/cap_cmim.sym} 1120 120 0 0 {name=CT model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 150 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 90 2 0 {name=l38 sig_type=std_logic lab=vthr}
T {RT 21.3 kohm, 0.5u wide as the ithr reference: trip near 505 mV in the macro} 1060 150 0 0 0.2 0.2 {}
T {CT 2 pF: kick-back under 0.3 mV} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 240 0 0 {name=MI2 l=16u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=26.04u pd=17.36u}
C {lab_pin.sym} 1000 240 0 0 {name=l39 sig_type=std_logic lab=ithr}
C {lab_pin.sym} 1040 270 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 240 2 0 {name=l41 sig_type=std_logic lab=VSS}
T {MP2 feeds ithr into RT, MI2 returns it,
so MSR alone sets the replica current} 1040 290 0 0 0.2 0.2 {}

T {ithr: own diode and copies} 1180 -120 0 0 0.3 0.3 {}
N 1240 210 1240 190 {lab=ithr}
N 1240 190 1240 170 {lab=ithr}
N 1200 240 1180 240 {lab=ithr}
N 1180 240 1180 190 {lab=ithr}
N 1180 190 1240 190 {lab=ithr}
C {lab_pin.sym} 1240 170 2 0 {name=l42 sig_type=std_logic lab=ithr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 240 0 0 {name=MI1 l=16u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=26.04u pd=17.36u}
C {lab_pin.sym} 1240 270 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 240 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {MI1, MI2, MI3 16u/16u: 0.2 % matching;
MI1 biases the ithr pin in standby} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 240 0 0 {name=MI3 l=16u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=26.04u pd=17.36u}
C {lab_pin.sym} 1340 240 0 0 {name=l45 sig_type=std_logic lab=ithr}
C {lab_pin.sym} 1380 270 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 240 2 0 {name=l47 sig_type=std_logic lab=VSS}
N 1380 210 1380 170 {lab=nq}
C {lab_pin.sym} 1380 170 2 0 {name=l57 sig_type=std_logic lab=nq}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 140 0 0 {name=MC l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} 1340 140 0 0 {name=l48 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1380 140 2 0 {name=l49 sig_type=std_logic lab=VSS}
T {MC 20u/0.5u cascode: copy flat over VDD, off with vbn} 1420 120 0 0 0.2 0.2 {}
N 1380 110 1380 90 {lab=np}
N 1380 90 1380 70 {lab=np}
N 1340 40 1320 40 {lab=np}
N 1320 40 1320 90 {lab=np}
N 1320 90 1380 90 {lab=np}
C {lab_pin.sym} 1320 90 0 0 {name=l50 sig_type=std_logic lab=np}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 40 0 0 {name=MP1 l=8u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=8.16p ps=63.4u pd=50.72u}
C {lab_pin.sym} 1380 10 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 40 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {MP1, MP2 48u/8u: copy within 0.8 % over VDD} 1420 -20 0 0 0.2 0.2 {}
