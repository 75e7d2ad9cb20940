v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_pkdet: amplitude detector (followers, hold node, replica and threshold)} 0 -200 0 0 0.3 0.3 {}
T {Typed out by xschem/gen/pkdet.py: edit the script, then run it again.} 0 -160 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 150 0 0 {name=p6 lab=ithr}
C {opin.sym} -400 180 0 0 {name=p7 lab=vdet}
C {opin.sym} -400 210 0 0 {name=p8 lab=vthr}
T {Bias node vb = V_GS(MD) + 10 uA * RB: the followers and the replica sit on it (RB, about 15 kohm, puts the replica source near 0.17 V and vdet, vthr near 0.38 V at tt, inside the comparator input range at ss_cold)} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 2 0 {name=l9 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {MB1 W=1u L=1u ng=1: 10 uA from vbn (unit of 1 um at 10 uA/um)} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MB2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 170 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 230 2 0 {name=l15 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 200 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {MB2 W=2u L=1u ng=1: diode of the 10 uA feed, L=1u for matching} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 370 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 430 2 0 {name=l19 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 400 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {MB3 W=2u L=1u ng=1: copies 10 uA into vb; keeps V_SD > 0.3 V at 1.08 V} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RB w=0.5u l=28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 2 0 {name=l21 sig_type=std_logic lab=vb}
C {lab_pin.sym} 0 630 2 0 {name=l22 sig_type=std_logic lab=nd}
T {RB rppd 0.5u x 28u: about 15 kohm: lifts vb by 10 uA * R so the replica sinks keep V_DS near 0.17 V} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MD l=0.26u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 20 770 2 0 {name=l23 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 800 0 0 {name=l24 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 830 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {MD W=2.5u L=0.26u ng=1: twin of the replica finger: vb tracks the followers V_GS} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CB model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 2 0 {name=l27 sig_type=std_logic lab=vb}
C {lab_pin.sym} 0 1030 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {CB cmim 18u x 18u: about 0.5 pF keeps vb quiet under the gate resistors} 40 980 0 0 0.2 0.2 {}
T {Followers: AC-coupled full-wave peak detector on the hold node vdet} 700 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CCP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 2 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 30 2 0 {name=l30 sig_type=std_logic lab=gp}
T {CCP cmim 11.5u x 11.5u: about 0.2 pF, top plate on the tank, about 20x the follower gate: the tank sees 15.5 fF a side} 740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RGP w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 2 0 {name=l31 sig_type=std_logic lab=vb}
C {lab_pin.sym} 700 230 2 0 {name=l32 sig_type=std_logic lab=gp}
T {RGP rppd 0.5u x 96u: about 50 kohm: gate bias from vb, corner 16 MHz, 58 kohm a side of loss at 1.2 GHz} 740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MFP l=0.26u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.55p ad=1.7p ps=17.04u pd=11.36u}
C {lab_pin.sym} 720 370 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 400 0 0 {name=l34 sig_type=std_logic lab=gp}
C {lab_pin.sym} 720 430 2 0 {name=l35 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 720 400 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {MFP W=10u L=0.26u ng=4: weak inversion at 4.5 uA mean, about 30 uA at the peak; L=0.26u for matching} 740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CCN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 2 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1400 30 2 0 {name=l38 sig_type=std_logic lab=gn}
T {CCN cmim 11.5u x 11.5u: about 0.2 pF, top plate on the tank, about 20x the follower gate: the tank sees 15.5 fF a side} 1440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RGN w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 2 0 {name=l39 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1400 230 2 0 {name=l40 sig_type=std_logic lab=gn}
T {RGN rppd 0.5u x 96u: about 50 kohm: gate bias from vb, corner 16 MHz, 58 kohm a side of loss at 1.2 GHz} 1440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MFN l=0.26u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.55p ad=1.7p ps=17.04u pd=11.36u}
C {lab_pin.sym} 1420 370 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 400 0 0 {name=l42 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1420 430 2 0 {name=l43 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1420 400 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {MFN W=10u L=0.26u ng=4: weak inversion at 4.5 uA mean, about 30 uA at the peak; L=0.26u for matching} 1440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MSB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 570 2 0 {name=l45 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 680 600 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 630 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 600 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {MSB W=1u L=1u ng=1: bleed 10 uA: with CH, tau = CH*U_T/I near 6 ns (one-LSB step settles in about 21 ns)} 740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=CH model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 700 770 2 0 {name=l49 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 700 830 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {CH cmim 36u x 36u: hold 2 pF: ripple 0.9 mV p-p at vdet (2.5 mV of amplitude)} 740 780 0 0 0.2 0.2 {}
T {Replica: one follower finger at about 7 uA, some 6x the followers mean current density (not 1/7: its V_GS must exceed theirs by the rectification shortfall), its source lifted by ithr * RT to vthr. ithr flows INTO the ithr pin (bench source 10 uA), through RI and RT into the replica source, where MSR2 takes it back} 2100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MR l=0.26u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 2120 -30 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l52 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2120 30 2 0 {name=l53 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 2120 0 2 0 {name=l54 sig_type=std_logic lab=VSS}
T {MR W=2.5u L=0.26u ng=1: one follower finger: 2.8 uA/um against 0.45 uA/um mean in MFP/MFN; ln(6) U_T cancels the shortfall} 2140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MSR1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 170 2 0 {name=l55 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 2080 200 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 230 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 200 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {MSR1 W=1u L=1u ng=1: replica sink unit, 10 uA nominal (about 7 uA at its 0.17 V of V_DS, net of ithr)} 2140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MSR2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 370 2 0 {name=l59 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 2080 400 0 0 {name=l60 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 430 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 400 2 0 {name=l62 sig_type=std_logic lab=VSS}
T {MSR2 W=1u L=1u ng=1: takes back the 10 uA of ithr that flows in through RT} 2140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RT w=0.5u l=45.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 2 0 {name=l63 sig_type=std_logic lab=vthr}
C {lab_pin.sym} 2100 630 2 0 {name=l64 sig_type=std_logic lab=nrs}
T {RT rppd 0.5u x 45.6u: about 23.5 kohm: ithr * RT (about 0.22 V) sets the trip at 504 mV peak differential at tt in the macro (follower gain is 1/n, about 0.71; the positive peaks of the tank waveform stand 2 percent above half the differential swing, so 1.7 kohm more than the sine bench asked)} 2140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=RI w=0.5u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 770 2 0 {name=l65 sig_type=std_logic lab=ithr}
C {lab_pin.sym} 2100 830 2 0 {name=l66 sig_type=std_logic lab=vthr}
T {RI rppd 0.5u x 4u: separates the ithr pin (bench current in) from the comparator input} 2140 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=CT model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 970 2 0 {name=l67 sig_type=std_logic lab=vthr}
C {lab_pin.sym} 2100 1030 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {CT cmim 18u x 18u: about 0.5 pF: filters vthr, like vdet on the other comparator input} 2140 980 0 0 0.2 0.2 {}
