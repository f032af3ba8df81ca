v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: placed by tools/xschem_place.tcl from cells/lna_core.cell} 0 -200 0 0 0.3 0.3 {}
T {Cross-coupled common-base pair, shunt-peaked load, replica for the bias} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vb}
C {iopin.sym} -400 60 0 0 {name=p4 lab=rf_inp}
C {iopin.sym} -400 80 0 0 {name=p5 lab=rf_inn}
C {iopin.sym} -400 100 0 0 {name=p6 lab=rf_ct}
C {iopin.sym} -400 120 0 0 {name=p7 lab=rf_outp}
C {iopin.sym} -400 140 0 0 {name=p8 lab=rf_outn}
C {iopin.sym} -400 160 0 0 {name=p9 lab=lp}
C {iopin.sym} -400 180 0 0 {name=p10 lab=ln}
C {iopin.sym} -400 200 0 0 {name=p11 lab=vload}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1_1
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 20.0 70.0 0 0 {name=l1 lab=rf_outp}
C {lab_pin.sym} -20.0 100.0 0 0 {name=l2 lab=base_p}
C {lab_pin.sym} 20.0 130.0 0 0 {name=l3 lab=rf_inp}
C {lab_pin.sym} 20.0 100.0 0 0 {name=l4 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 100 0 0 {name=Q1_2
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 420.0 70.0 0 0 {name=l5 lab=rf_outp}
C {lab_pin.sym} 380.0 100.0 0 0 {name=l6 lab=base_p}
C {lab_pin.sym} 420.0 130.0 0 0 {name=l7 lab=rf_inp}
C {lab_pin.sym} 420.0 100.0 0 0 {name=l8 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 100 0 0 {name=Q1_3
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 820.0 70.0 0 0 {name=l9 lab=rf_outp}
C {lab_pin.sym} 780.0 100.0 0 0 {name=l10 lab=base_p}
C {lab_pin.sym} 820.0 130.0 0 0 {name=l11 lab=rf_inp}
C {lab_pin.sym} 820.0 100.0 0 0 {name=l12 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 100 0 0 {name=Q1_4
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 1220.0 70.0 0 0 {name=l13 lab=rf_outp}
C {lab_pin.sym} 1180.0 100.0 0 0 {name=l14 lab=base_p}
C {lab_pin.sym} 1220.0 130.0 0 0 {name=l15 lab=rf_inp}
C {lab_pin.sym} 1220.0 100.0 0 0 {name=l16 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 360 0 0 {name=Q1_5
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 20.0 330.0 0 0 {name=l17 lab=rf_outp}
C {lab_pin.sym} -20.0 360.0 0 0 {name=l18 lab=base_p}
C {lab_pin.sym} 20.0 390.0 0 0 {name=l19 lab=rf_inp}
C {lab_pin.sym} 20.0 360.0 0 0 {name=l20 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 360 0 0 {name=Q1_6
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 420.0 330.0 0 0 {name=l21 lab=rf_outp}
C {lab_pin.sym} 380.0 360.0 0 0 {name=l22 lab=base_p}
C {lab_pin.sym} 420.0 390.0 0 0 {name=l23 lab=rf_inp}
C {lab_pin.sym} 420.0 360.0 0 0 {name=l24 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 360 0 0 {name=Q1_7
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 820.0 330.0 0 0 {name=l25 lab=rf_outp}
C {lab_pin.sym} 780.0 360.0 0 0 {name=l26 lab=base_p}
C {lab_pin.sym} 820.0 390.0 0 0 {name=l27 lab=rf_inp}
C {lab_pin.sym} 820.0 360.0 0 0 {name=l28 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 840 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 360 0 0 {name=Q1_8
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 1220.0 330.0 0 0 {name=l29 lab=rf_outp}
C {lab_pin.sym} 1180.0 360.0 0 0 {name=l30 lab=base_p}
C {lab_pin.sym} 1220.0 390.0 0 0 {name=l31 lab=rf_inp}
C {lab_pin.sym} 1220.0 360.0 0 0 {name=l32 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 1240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 620 0 0 {name=Q2_1
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 20.0 590.0 0 0 {name=l33 lab=rf_outn}
C {lab_pin.sym} -20.0 620.0 0 0 {name=l34 lab=base_n}
C {lab_pin.sym} 20.0 650.0 0 0 {name=l35 lab=rf_inn}
C {lab_pin.sym} 20.0 620.0 0 0 {name=l36 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 620 0 0 {name=Q2_2
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 420.0 590.0 0 0 {name=l37 lab=rf_outn}
C {lab_pin.sym} 380.0 620.0 0 0 {name=l38 lab=base_n}
C {lab_pin.sym} 420.0 650.0 0 0 {name=l39 lab=rf_inn}
C {lab_pin.sym} 420.0 620.0 0 0 {name=l40 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 620 0 0 {name=Q2_3
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 820.0 590.0 0 0 {name=l41 lab=rf_outn}
C {lab_pin.sym} 780.0 620.0 0 0 {name=l42 lab=base_n}
C {lab_pin.sym} 820.0 650.0 0 0 {name=l43 lab=rf_inn}
C {lab_pin.sym} 820.0 620.0 0 0 {name=l44 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 840 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 620 0 0 {name=Q2_4
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 1220.0 590.0 0 0 {name=l45 lab=rf_outn}
C {lab_pin.sym} 1180.0 620.0 0 0 {name=l46 lab=base_n}
C {lab_pin.sym} 1220.0 650.0 0 0 {name=l47 lab=rf_inn}
C {lab_pin.sym} 1220.0 620.0 0 0 {name=l48 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 1240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 880 0 0 {name=Q2_5
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 20.0 850.0 0 0 {name=l49 lab=rf_outn}
C {lab_pin.sym} -20.0 880.0 0 0 {name=l50 lab=base_n}
C {lab_pin.sym} 20.0 910.0 0 0 {name=l51 lab=rf_inn}
C {lab_pin.sym} 20.0 880.0 0 0 {name=l52 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 880 0 0 {name=Q2_6
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 420.0 850.0 0 0 {name=l53 lab=rf_outn}
C {lab_pin.sym} 380.0 880.0 0 0 {name=l54 lab=base_n}
C {lab_pin.sym} 420.0 910.0 0 0 {name=l55 lab=rf_inn}
C {lab_pin.sym} 420.0 880.0 0 0 {name=l56 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 880 0 0 {name=Q2_7
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 820.0 850.0 0 0 {name=l57 lab=rf_outn}
C {lab_pin.sym} 780.0 880.0 0 0 {name=l58 lab=base_n}
C {lab_pin.sym} 820.0 910.0 0 0 {name=l59 lab=rf_inn}
C {lab_pin.sym} 820.0 880.0 0 0 {name=l60 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 840 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 880 0 0 {name=Q2_8
Nx=2
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 1220.0 850.0 0 0 {name=l61 lab=rf_outn}
C {lab_pin.sym} 1180.0 880.0 0 0 {name=l62 lab=base_n}
C {lab_pin.sym} 1220.0 910.0 0 0 {name=l63 lab=rf_inn}
C {lab_pin.sym} 1220.0 880.0 0 0 {name=l64 lab=vss}
T {16 emitters a side: r_b about 6 ohm} 1240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1140 0 0 {name=CC1
w=16.3u
l=16.3u
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 0.0 1110.0 0 0 {name=l65 lab=rf_inp}
C {lab_pin.sym} 0.0 1170.0 0 0 {name=l66 lab=base_n}
T {400 fF: boost 2Cc/(Cc+Cpi) about 1.7} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1140 0 0 {name=CC2
w=16.3u
l=16.3u
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 400.0 1110.0 0 0 {name=l67 lab=rf_inn}
C {lab_pin.sym} 400.0 1170.0 0 0 {name=l68 lab=base_p}
T {400 fF: boost 2Cc/(Cc+Cpi) about 1.7} 440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1140 0 0 {name=CIN
w=10.6u
l=10.6u
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 800.0 1110.0 0 0 {name=l69 lab=rf_inp}
C {lab_pin.sym} 800.0 1170.0 0 0 {name=l70 lab=rf_inn}
T {170 fF: sets the match with the pair} 840 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1140 0 0 {name=RB1
w=0.5u
l=3.6u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 1200.0 1110.0 0 0 {name=l71 lab=vb}
C {lab_pin.sym} 1200.0 1170.0 0 0 {name=l72 lab=base_p}
T {2 kOhm: adds under 0.01 to F} 1240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RB2
w=0.5u
l=3.6u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 0.0 1370.0 0 0 {name=l73 lab=vb}
C {lab_pin.sym} 0.0 1430.0 0 0 {name=l74 lab=base_n}
T {2 kOhm: adds under 0.01 to F} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=CVB
w=44.7u
l=44.7u
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 400.0 1370.0 0 0 {name=l75 lab=vb}
C {lab_pin.sym} 400.0 1430.0 0 0 {name=l76 lab=vss}
T {3 pF: vb decoupling} 440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1400 0 0 {name=RCT
w=10u
l=1.27u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 800.0 1370.0 0 0 {name=l77 lab=rf_ct}
C {lab_pin.sym} 800.0 1430.0 0 0 {name=l78 lab=vss}
T {40 ohm: 0.12 V at 3 mA} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=CCT
w=25.8u
l=25.8u
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 1200.0 1370.0 0 0 {name=l79 lab=rf_ct}
C {lab_pin.sym} 1200.0 1430.0 0 0 {name=l80 lab=vss}
T {1 pF: common-mode return} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1660 0 0 {name=RL1
w=40u
l=0.5u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 0.0 1630.0 0 0 {name=l81 lab=rf_outp}
C {lab_pin.sym} 0.0 1690.0 0 0 {name=l82 lab=lp}
T {5 ohm: damps the Cc loop, little noise} 40 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1660 0 0 {name=RL2
w=40u
l=0.5u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 400.0 1630.0 0 0 {name=l83 lab=rf_outn}
C {lab_pin.sym} 400.0 1690.0 0 0 {name=l84 lab=ln}
T {5 ohm: damps the Cc loop, little noise} 440 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1660 0 0 {name=RDROP
w=10u
l=1.46u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 800.0 1630.0 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 800.0 1690.0 0 0 {name=l86 lab=vload}
T {45 ohm: VCE under 1.45 V hot at 1.65 V} 840 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1660 0 0 {name=CLOAD
w=36.5u
l=36.5u
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 1200.0 1630.0 0 0 {name=l87 lab=vload}
C {lab_pin.sym} 1200.0 1690.0 0 0 {name=l88 lab=vss}
T {2 pF: coil centre decoupling} 1240 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1920 0 0 {name=QR_1
Nx=1
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 20.0 1890.0 0 0 {name=l89 lab=vb}
C {lab_pin.sym} -20.0 1920.0 0 0 {name=l90 lab=base_r}
C {lab_pin.sym} 20.0 1950.0 0 0 {name=l91 lab=emitter_r_1}
C {lab_pin.sym} 20.0 1920.0 0 0 {name=l92 lab=vss}
T {8 single emitters, a quarter of the pair: same density, twice the instances to average the area draw} 40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1920 0 0 {name=QR_2
Nx=1
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 420.0 1890.0 0 0 {name=l93 lab=vb}
C {lab_pin.sym} 380.0 1920.0 0 0 {name=l94 lab=base_r}
C {lab_pin.sym} 420.0 1950.0 0 0 {name=l95 lab=emitter_r_1}
C {lab_pin.sym} 420.0 1920.0 0 0 {name=l96 lab=vss}
T {8 single emitters, a quarter of the pair: same density, twice the instances to average the area draw} 440 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1920 0 0 {name=QR_3
Nx=1
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 820.0 1890.0 0 0 {name=l97 lab=vb}
C {lab_pin.sym} 780.0 1920.0 0 0 {name=l98 lab=base_r}
C {lab_pin.sym} 820.0 1950.0 0 0 {name=l99 lab=emitter_r_1}
C {lab_pin.sym} 820.0 1920.0 0 0 {name=l100 lab=vss}
T {8 single emitters, a quarter of the pair: same density, twice the instances to average the area draw} 840 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1920 0 0 {name=QR_4
Nx=1
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 1220.0 1890.0 0 0 {name=l101 lab=vb}
C {lab_pin.sym} 1180.0 1920.0 0 0 {name=l102 lab=base_r}
C {lab_pin.sym} 1220.0 1950.0 0 0 {name=l103 lab=emitter_r_1}
C {lab_pin.sym} 1220.0 1920.0 0 0 {name=l104 lab=vss}
T {8 single emitters, a quarter of the pair: same density, twice the instances to average the area draw} 1240 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2180 0 0 {name=QR_5
Nx=1
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 20.0 2150.0 0 0 {name=l105 lab=vb}
C {lab_pin.sym} -20.0 2180.0 0 0 {name=l106 lab=base_r}
C {lab_pin.sym} 20.0 2210.0 0 0 {name=l107 lab=emitter_r_1}
C {lab_pin.sym} 20.0 2180.0 0 0 {name=l108 lab=vss}
T {8 single emitters, a quarter of the pair: same density, twice the instances to average the area draw} 40 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 2180 0 0 {name=QR_6
Nx=1
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 420.0 2150.0 0 0 {name=l109 lab=vb}
C {lab_pin.sym} 380.0 2180.0 0 0 {name=l110 lab=base_r}
C {lab_pin.sym} 420.0 2210.0 0 0 {name=l111 lab=emitter_r_1}
C {lab_pin.sym} 420.0 2180.0 0 0 {name=l112 lab=vss}
T {8 single emitters, a quarter of the pair: same density, twice the instances to average the area draw} 440 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 2180 0 0 {name=QR_7
Nx=1
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 820.0 2150.0 0 0 {name=l113 lab=vb}
C {lab_pin.sym} 780.0 2180.0 0 0 {name=l114 lab=base_r}
C {lab_pin.sym} 820.0 2210.0 0 0 {name=l115 lab=emitter_r_1}
C {lab_pin.sym} 820.0 2180.0 0 0 {name=l116 lab=vss}
T {8 single emitters, a quarter of the pair: same density, twice the instances to average the area draw} 840 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 2180 0 0 {name=QR_8
Nx=1
model=npn13G2
spiceprefix=X}
C {lab_pin.sym} 1220.0 2150.0 0 0 {name=l117 lab=vb}
C {lab_pin.sym} 1180.0 2180.0 0 0 {name=l118 lab=base_r}
C {lab_pin.sym} 1220.0 2210.0 0 0 {name=l119 lab=emitter_r_1}
C {lab_pin.sym} 1220.0 2180.0 0 0 {name=l120 lab=vss}
T {8 single emitters, a quarter of the pair: same density, twice the instances to average the area draw} 1240 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2440 0 0 {name=RBR1
w=0.5u
l=3.6u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 0.0 2410.0 0 0 {name=l121 lab=vb}
C {lab_pin.sym} 0.0 2470.0 0 0 {name=l122 lab=base_r_mid}
T {2 R_b in series: same base drop} 40 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2440 0 0 {name=RBR2
w=0.5u
l=3.6u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 400.0 2410.0 0 0 {name=l123 lab=base_r_mid}
C {lab_pin.sym} 400.0 2470.0 0 0 {name=l124 lab=base_r}
T {2 R_b in series: same base drop} 440 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2440 0 0 {name=RER1
w=10u
l=1.27u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 800.0 2410.0 0 0 {name=l125 lab=emitter_r_1}
C {lab_pin.sym} 800.0 2470.0 0 0 {name=l126 lab=emitter_r_2}
T {4 R_ct in series: same emitter drop} 840 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2440 0 0 {name=RER2
w=10u
l=1.27u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 1200.0 2410.0 0 0 {name=l127 lab=emitter_r_2}
C {lab_pin.sym} 1200.0 2470.0 0 0 {name=l128 lab=emitter_r_3}
T {4 R_ct in series: same emitter drop} 1240 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=RER3
w=10u
l=1.27u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 0.0 2670.0 0 0 {name=l129 lab=emitter_r_3}
C {lab_pin.sym} 0.0 2730.0 0 0 {name=l130 lab=emitter_r_4}
T {4 R_ct in series: same emitter drop} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2700 0 0 {name=RER4
w=10u
l=1.27u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 400.0 2670.0 0 0 {name=l131 lab=emitter_r_4}
C {lab_pin.sym} 400.0 2730.0 0 0 {name=l132 lab=emitter_r_5}
T {4 R_ct in series: same emitter drop} 440 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 2700 0 0 {name=RHW
w=10u
l=2.02u
b=0
body=vss
model=rsil
spiceprefix=X}
C {lab_pin.sym} 800.0 2670.0 0 0 {name=l133 lab=emitter_r_5}
C {lab_pin.sym} 800.0 2730.0 0 0 {name=l134 lab=vss}
T {2.26 ohm: twice the balun half winding} 840 2740 0 0 0.2 0.2 {}
