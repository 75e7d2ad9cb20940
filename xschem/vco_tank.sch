v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_tank: AC-coupled MOS varactor slices, fixed cap_cmim, band capacitor and 3-bit coarse trim (all differential)} -40 -760 0 0 0.4 0.4 {}
T {Capacitances are differential (outp to outn). Plan at tt, measured with the core (run recorded in the README): band 0 covers 1.13-1.20 GHz at trim code 2 to 5, band 1 covers 1.19-1.27 GHz at code 2 to 4.
A switched unit is two cap_cmim halves of 2C with an NMOS switch between them: C differential when on. Off, both halves are pulled to VDD through rppd, so the switch stays off and its junctions reverse-biased under the swing.} -40 -720 0 0 0.22 0.22 {}
C {iopin.sym} -20 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -20 -610 0 0 {name=p2 lab=VSS}
C {iopin.sym} -20 -580 0 0 {name=p3 lab=outp}
C {iopin.sym} -20 -550 0 0 {name=p4 lab=outn}
C {ipin.sym} -20 -520 0 0 {name=p5 lab=vtune}
C {ipin.sym} -20 -490 0 0 {name=p6 lab=band}
C {ipin.sym} -20 -460 0 0 {name=p7 lab=trim0}
C {ipin.sym} -20 -430 0 0 {name=p8 lab=trim1}
C {ipin.sym} -20 -400 0 0 {name=p9 lab=trim2}
T {Fixed: 2 x 0.97 pF (25.2u x 25.2u) outp-outn, laid in antiparallel so each node sees one top and one bottom plate. Sets band 0 near mid-trim with the drawn core.} 100 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 -560 0 0 {name=CF1 model=cap_cmim w=25.2u l=25.2u m=1 spiceprefix=X}
C {lab_pin.sym} 140 -590 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 140 -530 0 0 {name=l2 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 240 -560 0 0 {name=CF2 model=cap_cmim w=25.2u l=25.2u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -590 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 240 -530 0 0 {name=l4 lab=outp}
T {Varactor bank: three slices a side, each coupled to the tank through its own cap_cmim (Cc, 60u wide) and biased on its own, so that no varactor follows the core's common mode.
The PMOS slices' source, drain and n-well are one node, vc_s, fed from vtune through RD. With the well on its source a PMOS has no body effect, and its C-V step lies at Vtune = V_G + |V_TP|.
Slice 1 is an NMOS with its gate on vc_s and its source and drain coupled to the tank and held at VSS: its step lies at Vtune = V_TN, under the lowest step that a PMOS gate at VSS gives.
Slices 2 and 3 (PMOS) take VDD/3 and VDD/2 from the ladder, so the three steps tile Vtune 0.1-1.1 V. An all-PMOS bank reached 3.7 to 1 in Kvco at ss_cold, this one 1.8 to 1 (unit-slice runs, every corner).} 1000 -760 0 0 0.22 0.22 {}
T {Slice 1: NMOS 400u (200 x 2u) L=0.5u a side, gate on vc_s. Cc 6.9 pF, 2.8 times the slice's C_max, so the varactor keeps most of the swing.
R_G 2 Mohm (rhigh 735u of 0.5u): its FM term stays near -134 dBc/Hz at 1 MHz. Gate leakage at Vtune 1.1 V lifts vc_d1p and vc_d1n by up to 0.2 V, where the slice is already at C_max.} 1000 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -540 0 0 {name=CC1P model=cap_cmim w=60u l=76.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -570 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 1040 -510 0 0 {name=l102 lab=vc_d1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -540 0 0 {name=MV1P l=0.5u w=400u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=76.5p ad=76.0p ps=479.9u pd=476.0u}
C {lab_pin.sym} 1160 -570 0 0 {name=l103 lab=vc_d1p}
C {lab_pin.sym} 1120 -540 0 0 {name=l104 lab=vc_s}
C {lab_pin.sym} 1160 -510 0 0 {name=l105 lab=vc_d1p}
C {lab_pin.sym} 1160 -540 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1240 -540 0 0 {name=RG1P model=rhigh w=0.5u l=735u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1240 -570 0 0 {name=l107 lab=vc_d1p}
C {lab_pin.sym} 1240 -510 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1340 -540 0 0 {name=CC1N model=cap_cmim w=60u l=76.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 -570 0 0 {name=l109 lab=outn}
C {lab_pin.sym} 1340 -510 0 0 {name=l110 lab=vc_d1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -540 0 0 {name=MV1N l=0.5u w=400u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=76.5p ad=76.0p ps=479.9u pd=476.0u}
C {lab_pin.sym} 1460 -570 0 0 {name=l111 lab=vc_d1n}
C {lab_pin.sym} 1420 -540 0 0 {name=l112 lab=vc_s}
C {lab_pin.sym} 1460 -510 0 0 {name=l113 lab=vc_d1n}
C {lab_pin.sym} 1460 -540 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1540 -540 0 0 {name=RG1N model=rhigh w=0.5u l=735u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1540 -570 0 0 {name=l115 lab=vc_d1n}
C {lab_pin.sym} 1540 -510 0 0 {name=l116 lab=VSS}
T {Slice 2: PMOS 200u (100 x 2u) a side, gate bias VDD/3 (tap2). Cc 4.1 pF. R_G 2 Mohm.} 1000 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -350 0 0 {name=CC2P model=cap_cmim w=60u l=45.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -380 0 0 {name=l117 lab=outp}
C {lab_pin.sym} 1040 -320 0 0 {name=l118 lab=vc_g2p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -350 0 0 {name=MV2P l=0.5u w=200u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=38.3p ad=38.0p ps=239.9u pd=238.0u}
C {lab_pin.sym} 1160 -380 0 0 {name=l119 lab=vc_s}
C {lab_pin.sym} 1120 -350 0 0 {name=l120 lab=vc_g2p}
C {lab_pin.sym} 1160 -320 0 0 {name=l121 lab=vc_s}
C {lab_pin.sym} 1160 -350 0 1 {name=l122 lab=vc_s}
C {sg13g2_pr/rhigh.sym} 1240 -350 0 0 {name=RG2P model=rhigh w=0.5u l=735u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1240 -380 0 0 {name=l123 lab=vc_g2p}
C {lab_pin.sym} 1240 -320 0 0 {name=l124 lab=tap2}
C {sg13g2_pr/cap_cmim.sym} 1340 -350 0 0 {name=CC2N model=cap_cmim w=60u l=45.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 -380 0 0 {name=l125 lab=outn}
C {lab_pin.sym} 1340 -320 0 0 {name=l126 lab=vc_g2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -350 0 0 {name=MV2N l=0.5u w=200u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=38.3p ad=38.0p ps=239.9u pd=238.0u}
C {lab_pin.sym} 1460 -380 0 0 {name=l127 lab=vc_s}
C {lab_pin.sym} 1420 -350 0 0 {name=l128 lab=vc_g2n}
C {lab_pin.sym} 1460 -320 0 0 {name=l129 lab=vc_s}
C {lab_pin.sym} 1460 -350 0 1 {name=l130 lab=vc_s}
C {sg13g2_pr/rhigh.sym} 1540 -350 0 0 {name=RG2N model=rhigh w=0.5u l=735u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1540 -380 0 0 {name=l131 lab=vc_g2n}
C {lab_pin.sym} 1540 -320 0 0 {name=l132 lab=tap2}
T {Slice 3: PMOS 300u (150 x 2u) a side, gate bias VDD/2 (tap3). Cc 5.5 pF. R_G 2 Mohm.
R_G and the gate's Cc set a pole near 15 kHz, which filters the ladder: the taps are not varactor nodes and carry no vc_ name, since their noise reaches the gates only through that pole.} 1000 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -160 0 0 {name=CC3P model=cap_cmim w=60u l=60.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -190 0 0 {name=l133 lab=outp}
C {lab_pin.sym} 1040 -130 0 0 {name=l134 lab=vc_g3p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -160 0 0 {name=MV3P l=0.5u w=300u ng=150 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=57.4p ad=57.0p ps=359.9u pd=357.0u}
C {lab_pin.sym} 1160 -190 0 0 {name=l135 lab=vc_s}
C {lab_pin.sym} 1120 -160 0 0 {name=l136 lab=vc_g3p}
C {lab_pin.sym} 1160 -130 0 0 {name=l137 lab=vc_s}
C {lab_pin.sym} 1160 -160 0 1 {name=l138 lab=vc_s}
C {sg13g2_pr/rhigh.sym} 1240 -160 0 0 {name=RG3P model=rhigh w=0.5u l=735u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1240 -190 0 0 {name=l139 lab=vc_g3p}
C {lab_pin.sym} 1240 -130 0 0 {name=l140 lab=tap3}
C {sg13g2_pr/cap_cmim.sym} 1340 -160 0 0 {name=CC3N model=cap_cmim w=60u l=60.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 -190 0 0 {name=l141 lab=outn}
C {lab_pin.sym} 1340 -130 0 0 {name=l142 lab=vc_g3n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -160 0 0 {name=MV3N l=0.5u w=300u ng=150 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=57.4p ad=57.0p ps=359.9u pd=357.0u}
C {lab_pin.sym} 1460 -190 0 0 {name=l143 lab=vc_s}
C {lab_pin.sym} 1420 -160 0 0 {name=l144 lab=vc_g3n}
C {lab_pin.sym} 1460 -130 0 0 {name=l145 lab=vc_s}
C {lab_pin.sym} 1460 -160 0 1 {name=l146 lab=vc_s}
C {sg13g2_pr/rhigh.sym} 1540 -160 0 0 {name=RG3N model=rhigh w=0.5u l=735u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1540 -190 0 0 {name=l147 lab=vc_g3n}
C {lab_pin.sym} 1540 -130 0 0 {name=l148 lab=tap3}
T {Ladder: rhigh 0.5u, 120u / 40u / 80u (3 : 1 : 2), 0.65 Mohm, 1.8 uA at 1.2 V. The taps carry no DC load, so they sit at VDD/2 and VDD/3.
R_D 115 ohm (rppd 4u x 1.5u): vc_s is a virtual ground for the differential signal. At a Kvco of 160 MHz/V its noise term is -136 dBc/Hz at 1 MHz.} 1000 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 30 0 0 {name=RL3 model=rhigh w=0.5u l=120u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1040 0 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1040 60 0 0 {name=l150 lab=tap3}
C {sg13g2_pr/rhigh.sym} 1140 30 0 0 {name=RL2 model=rhigh w=0.5u l=40u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1140 0 0 0 {name=l151 lab=tap3}
C {lab_pin.sym} 1140 60 0 0 {name=l152 lab=tap2}
C {sg13g2_pr/rhigh.sym} 1240 30 0 0 {name=RL1 model=rhigh w=0.5u l=80u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l153 lab=tap2}
C {lab_pin.sym} 1240 60 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/rppd.sym} 1380 30 0 0 {name=RD model=rppd w=4u l=1.5u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l155 lab=vc_s}
C {lab_pin.sym} 1380 60 0 0 {name=l156 lab=vtune}
T {Common-mode hold: RCP and RCN, rhigh 2u x 14u (10 kohm), from outp and outn to VDD. With en low the core is off, and its NMOS pair alone let the tank fall to 30 mV at tt. The step to the running level at enable then reached the coupled nodes through Cc and stayed for R_G (Cc + C_var), about 15 us, which at Vtune 0.85 V kept the cal bench some 35 MHz over the settled frequency.
Held, the tank waits at 0.345 V at tt (0.32 to 0.44 V over the corners) against 0.36 V running. Each draws about 85 uA while running, and the 20 kohm across the tank costs about 1 % of its Q.} 1000 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 200 0 0 {name=RCP model=rhigh w=2u l=14u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 1040 230 0 0 {name=l158 lab=outp}
C {sg13g2_pr/rhigh.sym} 1140 200 0 0 {name=RCN model=rhigh w=2u l=14u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1140 170 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1140 230 0 0 {name=l160 lab=outn}
T {Control inverters: NMOS 1u, PMOS 2u, L=0.13u (minimum, static). bandb = NOT band, tkb = NOT trimk.} 100 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -380 0 0 {name=MIBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 -410 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 120 -380 0 0 {name=l18 lab=band}
C {lab_pin.sym} 160 -350 0 0 {name=l19 lab=bandb}
C {lab_pin.sym} 160 -380 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -300 0 0 {name=MIBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 160 -330 0 0 {name=l21 lab=bandb}
C {lab_pin.sym} 120 -300 0 0 {name=l22 lab=band}
C {lab_pin.sym} 160 -270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 160 -300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -380 0 0 {name=MI0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 280 -410 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 240 -380 0 0 {name=l26 lab=trim0}
C {lab_pin.sym} 280 -350 0 0 {name=l27 lab=t0b}
C {lab_pin.sym} 280 -380 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -300 0 0 {name=MI0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 280 -330 0 0 {name=l29 lab=t0b}
C {lab_pin.sym} 240 -300 0 0 {name=l30 lab=trim0}
C {lab_pin.sym} 280 -270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 280 -300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -380 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 400 -410 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 360 -380 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} 400 -350 0 0 {name=l35 lab=t1b}
C {lab_pin.sym} 400 -380 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -300 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 400 -330 0 0 {name=l37 lab=t1b}
C {lab_pin.sym} 360 -300 0 0 {name=l38 lab=trim1}
C {lab_pin.sym} 400 -270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 400 -300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -380 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 520 -410 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 480 -380 0 0 {name=l42 lab=trim2}
C {lab_pin.sym} 520 -350 0 0 {name=l43 lab=t2b}
C {lab_pin.sym} 520 -380 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 -330 0 0 {name=l45 lab=t2b}
C {lab_pin.sym} 480 -300 0 0 {name=l46 lab=trim2}
C {lab_pin.sym} 520 -270 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 520 -300 0 1 {name=l48 lab=VSS}
T {Band capacitor, on when band = 0: 2 x 1.2 pF (28.3u x 28.3u), 0.6 pF differential (0.55 pF seen, with the off-state junctions).
Switch W=160u (32 x 5u) L=0.13u: about 6 ohm on at V_GS = 1.2 V, Q about 35 at 1.2 GHz; off, 0.2 pF of junction in series.} 100 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 -120 0 0 {name=CB1 model=cap_cmim w=28.3u l=28.3u m=1 spiceprefix=X}
C {lab_pin.sym} 140 -150 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 140 -90 0 0 {name=l50 lab=ba}
C {sg13g2_pr/cap_cmim.sym} 240 -120 0 0 {name=CB2 model=cap_cmim w=28.3u l=28.3u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -150 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 240 -90 0 0 {name=l52 lab=bb}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -120 0 0 {name=MSB l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=31.9p ad=30.4p ps=182.8u pd=172.2u}
C {lab_pin.sym} 360 -150 0 0 {name=l53 lab=ba}
C {lab_pin.sym} 320 -120 0 0 {name=l54 lab=bandb}
C {lab_pin.sym} 360 -90 0 0 {name=l55 lab=bb}
C {lab_pin.sym} 360 -120 0 1 {name=l56 lab=VSS}
T {Bias 10 kohm (38 sq of 0.5u): far above the 0.11 kohm of 1.2 pF at 1.2 GHz.} 440 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -120 0 0 {name=RB1 model=rppd w=0.5u l=19.2u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 480 -150 0 0 {name=l57 lab=ba}
C {lab_pin.sym} 480 -90 0 0 {name=l58 lab=band}
C {sg13g2_pr/rppd.sym} 580 -120 0 0 {name=RB2 model=rppd w=0.5u l=19.2u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l59 lab=bb}
C {lab_pin.sym} 580 -90 0 0 {name=l60 lab=band}
T {Trim bit 2: 2 x 1.04 pF (26.3u x 26.3u), 0.52 pF differential; switch W=120u (24 x 5u).} 100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 80 0 0 {name=C21 model=cap_cmim w=26.3u l=26.3u m=1 spiceprefix=X}
C {lab_pin.sym} 140 50 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 140 110 0 0 {name=l62 lab=a2}
C {sg13g2_pr/cap_cmim.sym} 240 80 0 0 {name=C22 model=cap_cmim w=26.3u l=26.3u m=1 spiceprefix=X}
C {lab_pin.sym} 240 50 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 240 110 0 0 {name=l64 lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 80 0 0 {name=MS2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=24.3p ad=22.8p ps=139.7u pd=129.1u}
C {lab_pin.sym} 360 50 0 0 {name=l65 lab=a2}
C {lab_pin.sym} 320 80 0 0 {name=l66 lab=trim2}
C {lab_pin.sym} 360 110 0 0 {name=l67 lab=b2}
C {lab_pin.sym} 360 80 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/rppd.sym} 480 80 0 0 {name=R21 model=rppd w=0.5u l=19.2u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 480 50 0 0 {name=l69 lab=a2}
C {lab_pin.sym} 480 110 0 0 {name=l70 lab=t2b}
C {sg13g2_pr/rppd.sym} 580 80 0 0 {name=R22 model=rppd w=0.5u l=19.2u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 580 50 0 0 {name=l71 lab=b2}
C {lab_pin.sym} 580 110 0 0 {name=l72 lab=t2b}
T {Trim bit 1: 2 x 0.52 pF (18.6u x 18.6u), 0.26 pF differential; switch W=60u (12 x 5u).} 100 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 280 0 0 {name=C11 model=cap_cmim w=18.6u l=18.6u m=1 spiceprefix=X}
C {lab_pin.sym} 140 250 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 140 310 0 0 {name=l74 lab=a1}
C {sg13g2_pr/cap_cmim.sym} 240 280 0 0 {name=C12 model=cap_cmim w=18.6u l=18.6u m=1 spiceprefix=X}
C {lab_pin.sym} 240 250 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 240 310 0 0 {name=l76 lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 280 0 0 {name=MS1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.9p ad=11.4p ps=75.16u pd=64.56u}
C {lab_pin.sym} 360 250 0 0 {name=l77 lab=a1}
C {lab_pin.sym} 320 280 0 0 {name=l78 lab=trim1}
C {lab_pin.sym} 360 310 0 0 {name=l79 lab=b1}
C {lab_pin.sym} 360 280 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/rppd.sym} 480 280 0 0 {name=R11 model=rppd w=0.5u l=19.2u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 480 250 0 0 {name=l81 lab=a1}
C {lab_pin.sym} 480 310 0 0 {name=l82 lab=t1b}
C {sg13g2_pr/rppd.sym} 580 280 0 0 {name=R12 model=rppd w=0.5u l=19.2u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l83 lab=b1}
C {lab_pin.sym} 580 310 0 0 {name=l84 lab=t1b}
T {Trim bit 0: 2 x 0.26 pF (13.2u x 13.2u), 0.13 pF differential (about 1.2 % of frequency); switch W=30u (6 x 5u).} 100 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 480 0 0 {name=C01 model=cap_cmim w=13.2u l=13.2u m=1 spiceprefix=X}
C {lab_pin.sym} 140 450 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 140 510 0 0 {name=l86 lab=a0}
C {sg13g2_pr/cap_cmim.sym} 240 480 0 0 {name=C02 model=cap_cmim w=13.2u l=13.2u m=1 spiceprefix=X}
C {lab_pin.sym} 240 450 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 240 510 0 0 {name=l88 lab=b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 480 0 0 {name=MS0 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
C {lab_pin.sym} 360 450 0 0 {name=l89 lab=a0}
C {lab_pin.sym} 320 480 0 0 {name=l90 lab=trim0}
C {lab_pin.sym} 360 510 0 0 {name=l91 lab=b0}
C {lab_pin.sym} 360 480 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/rppd.sym} 480 480 0 0 {name=R01 model=rppd w=0.5u l=19.2u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l93 lab=a0}
C {lab_pin.sym} 480 510 0 0 {name=l94 lab=t0b}
C {sg13g2_pr/rppd.sym} 580 480 0 0 {name=R02 model=rppd w=0.5u l=19.2u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l95 lab=b0}
C {lab_pin.sym} 580 510 0 0 {name=l96 lab=t0b}
