v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cal_comparator: placed by tools/xschem_place.tcl from cells/cal_comparator.cell} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd_logic}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vsense}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 80 0 0 {name=p5 lab=strobe}
C {iopin.sym} -400 100 0 0 {name=p6 lab=cmp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=mclkp
w=1u
l=0.13u
ng=1
as=3.4e-13
ad=3.4e-13
ps=2.68e-06
pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20.0 130.0 0 0 {name=l1 lab=strobe_n}
C {lab_pin.sym} -20.0 100.0 0 0 {name=l2 lab=strobe}
C {lab_pin.sym} 20.0 70.0 0 0 {name=l3 lab=vdd_logic}
C {lab_pin.sym} 20.0 100.0 0 0 {name=l4 lab=vdd_logic}
T {fast reset edge} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=mclkn
w=0.15u
l=4u
ng=1
as=5.1e-14
ad=5.1e-14
ps=9.8e-07
pd=9.8e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420.0 70.0 0 0 {name=l5 lab=strobe_n}
C {lab_pin.sym} 380.0 100.0 0 0 {name=l6 lab=strobe}
C {lab_pin.sym} 420.0 130.0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420.0 100.0 0 0 {name=l8 lab=vss}
T {weak on purpose, so the tail turns on over about 10 ns and the kickback on the inputs stays small} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=mtail
w=20u
l=0.13u
ng=4
as=4.55e-12
ad=4.55e-12
ps=2.682e-05
pd=2.682e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820.0 130.0 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 780.0 100.0 0 0 {name=l10 lab=strobe_n}
C {lab_pin.sym} 820.0 70.0 0 0 {name=l11 lab=vdd_logic}
C {lab_pin.sym} 820.0 100.0 0 0 {name=l12 lab=vdd_logic}
T {wide so that it drops under 0.1 V of the 0.68 V VSG} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=minp
w=10u
l=1.2u
ng=2
as=2.65e-12
ad=2.65e-12
ps=1.606e-05
pd=1.606e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220.0 130.0 0 0 {name=l13 lab=xp}
C {lab_pin.sym} 1180.0 100.0 0 0 {name=l14 lab=vsense}
C {lab_pin.sym} 1220.0 70.0 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1220.0 100.0 0 0 {name=l16 lab=vdd_logic}
T {12 um2 for about 0.9 mV offset sigma} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=minn
w=10u
l=1.2u
ng=2
as=2.65e-12
ad=2.65e-12
ps=1.606e-05
pd=1.606e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20.0 390.0 0 0 {name=l17 lab=xn}
C {lab_pin.sym} -20.0 360.0 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 20.0 330.0 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 20.0 360.0 0 0 {name=l20 lab=vdd_logic}
T {matched to minp} 40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 360 0 0 {name=mlatp1
w=2u
l=0.13u
ng=1
as=6.8e-13
ad=6.8e-13
ps=4.68e-06
pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 420.0 390.0 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 380.0 360.0 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 420.0 330.0 0 0 {name=l23 lab=xp}
C {lab_pin.sym} 420.0 360.0 0 0 {name=l24 lab=vdd_logic}
T {minimum length for speed} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 360 0 0 {name=mlatp2
w=2u
l=0.13u
ng=1
as=6.8e-13
ad=6.8e-13
ps=4.68e-06
pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820.0 390.0 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 780.0 360.0 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 820.0 330.0 0 0 {name=l27 lab=xn}
C {lab_pin.sym} 820.0 360.0 0 0 {name=l28 lab=vdd_logic}
T {matched to mlatp1} 840 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=mlatn1
w=1u
l=0.13u
ng=1
as=3.4e-13
ad=3.4e-13
ps=2.68e-06
pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220.0 330.0 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1180.0 360.0 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 1220.0 390.0 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220.0 360.0 0 0 {name=l32 lab=vss}
T {minimum length for speed} 1240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=mlatn2
w=1u
l=0.13u
ng=1
as=3.4e-13
ad=3.4e-13
ps=2.68e-06
pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20.0 590.0 0 0 {name=l33 lab=outp}
C {lab_pin.sym} -20.0 620.0 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 20.0 650.0 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20.0 620.0 0 0 {name=l36 lab=vss}
T {matched to mlatn1} 40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 620 0 0 {name=mrelp
w=1u
l=0.13u
ng=1
as=3.4e-13
ad=3.4e-13
ps=2.68e-06
pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 420.0 650.0 0 0 {name=l37 lab=release}
C {lab_pin.sym} 380.0 620.0 0 0 {name=l38 lab=strobe}
C {lab_pin.sym} 420.0 590.0 0 0 {name=l39 lab=vdd_logic}
C {lab_pin.sym} 420.0 620.0 0 0 {name=l40 lab=vdd_logic}
T {fast edge, so the resets open before the slow tail turns on} 440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 0 {name=mreln
w=0.5u
l=0.13u
ng=1
as=1.7e-13
ad=1.7e-13
ps=1.68e-06
pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820.0 590.0 0 0 {name=l41 lab=release}
C {lab_pin.sym} 780.0 620.0 0 0 {name=l42 lab=strobe}
C {lab_pin.sym} 820.0 650.0 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820.0 620.0 0 0 {name=l44 lab=vss}
T {fast edge, so the resets open before the slow tail turns on} 840 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 620 0 0 {name=mrstop
w=0.5u
l=0.13u
ng=1
as=1.7e-13
ad=1.7e-13
ps=1.68e-06
pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220.0 590.0 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1180.0 620.0 0 0 {name=l46 lab=release}
C {lab_pin.sym} 1220.0 650.0 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220.0 620.0 0 0 {name=l48 lab=vss}
T {clears outp while the strobe is low} 1240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=mrston
w=0.5u
l=0.13u
ng=1
as=1.7e-13
ad=1.7e-13
ps=1.68e-06
pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20.0 850.0 0 0 {name=l49 lab=outn}
C {lab_pin.sym} -20.0 880.0 0 0 {name=l50 lab=release}
C {lab_pin.sym} 20.0 910.0 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20.0 880.0 0 0 {name=l52 lab=vss}
T {clears outn while the strobe is low} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=mrstxp
w=0.5u
l=0.13u
ng=1
as=1.7e-13
ad=1.7e-13
ps=1.68e-06
pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420.0 850.0 0 0 {name=l53 lab=xp}
C {lab_pin.sym} 380.0 880.0 0 0 {name=l54 lab=release}
C {lab_pin.sym} 420.0 910.0 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420.0 880.0 0 0 {name=l56 lab=vss}
T {clears xp so that no charge carries over} 440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 880 0 0 {name=mrstxn
w=0.5u
l=0.13u
ng=1
as=1.7e-13
ad=1.7e-13
ps=1.68e-06
pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820.0 850.0 0 0 {name=l57 lab=xn}
C {lab_pin.sym} 780.0 880.0 0 0 {name=l58 lab=release}
C {lab_pin.sym} 820.0 910.0 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820.0 880.0 0 0 {name=l60 lab=vss}
T {clears xn so that no charge carries over} 840 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=mbufpp
w=0.5u
l=0.13u
ng=1
as=1.7e-13
ad=1.7e-13
ps=1.68e-06
pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220.0 910.0 0 0 {name=l61 lab=set_n}
C {lab_pin.sym} 1180.0 880.0 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 1220.0 850.0 0 0 {name=l63 lab=vdd_logic}
C {lab_pin.sym} 1220.0 880.0 0 0 {name=l64 lab=vdd_logic}
T {isolates outp from the latch, whose input load depends on its state} 1240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=mbufpn
w=0.3u
l=0.13u
ng=1
as=1.02e-13
ad=1.02e-13
ps=1.28e-06
pd=1.28e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20.0 1110.0 0 0 {name=l65 lab=set_n}
C {lab_pin.sym} -20.0 1140.0 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 20.0 1170.0 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20.0 1140.0 0 0 {name=l68 lab=vss}
T {pull-down of the outp buffer} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1140 0 0 {name=mbufnp
w=0.5u
l=0.13u
ng=1
as=1.7e-13
ad=1.7e-13
ps=1.68e-06
pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 420.0 1170.0 0 0 {name=l69 lab=reset_n}
C {lab_pin.sym} 380.0 1140.0 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 420.0 1110.0 0 0 {name=l71 lab=vdd_logic}
C {lab_pin.sym} 420.0 1140.0 0 0 {name=l72 lab=vdd_logic}
T {matched to mbufpp} 440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1140 0 0 {name=mbufnn
w=0.3u
l=0.13u
ng=1
as=1.02e-13
ad=1.02e-13
ps=1.28e-06
pd=1.28e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820.0 1110.0 0 0 {name=l73 lab=reset_n}
C {lab_pin.sym} 780.0 1140.0 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 820.0 1170.0 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820.0 1140.0 0 0 {name=l76 lab=vss}
T {matched to mbufpn} 840 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1140 0 0 {name=mlatq1
w=0.5u
l=0.13u
ng=1
as=1.7e-13
ad=1.7e-13
ps=1.68e-06
pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220.0 1170.0 0 0 {name=l77 lab=q}
C {lab_pin.sym} 1180.0 1140.0 0 0 {name=l78 lab=set_n}
C {lab_pin.sym} 1220.0 1110.0 0 0 {name=l79 lab=vdd_logic}
C {lab_pin.sym} 1220.0 1140.0 0 0 {name=l80 lab=vdd_logic}
T {NAND pull-up} 1240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=mlatq2
w=0.5u
l=0.13u
ng=1
as=1.7e-13
ad=1.7e-13
ps=1.68e-06
pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20.0 1430.0 0 0 {name=l81 lab=q}
C {lab_pin.sym} -20.0 1400.0 0 0 {name=l82 lab=q_n}
C {lab_pin.sym} 20.0 1370.0 0 0 {name=l83 lab=vdd_logic}
C {lab_pin.sym} 20.0 1400.0 0 0 {name=l84 lab=vdd_logic}
T {NAND pull-up} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=mlatq3
w=0.6u
l=0.13u
ng=1
as=2.04e-13
ad=2.04e-13
ps=1.88e-06
pd=1.88e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420.0 1370.0 0 0 {name=l85 lab=q}
C {lab_pin.sym} 380.0 1400.0 0 0 {name=l86 lab=set_n}
C {lab_pin.sym} 420.0 1430.0 0 0 {name=l87 lab=q_mid}
C {lab_pin.sym} 420.0 1400.0 0 0 {name=l88 lab=vss}
T {NAND series pull-down} 440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=mlatq4
w=0.6u
l=0.13u
ng=1
as=2.04e-13
ad=2.04e-13
ps=1.88e-06
pd=1.88e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820.0 1370.0 0 0 {name=l89 lab=q_mid}
C {lab_pin.sym} 780.0 1400.0 0 0 {name=l90 lab=q_n}
C {lab_pin.sym} 820.0 1430.0 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820.0 1400.0 0 0 {name=l92 lab=vss}
T {NAND series pull-down} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=mlatqn1
w=0.5u
l=0.13u
ng=1
as=1.7e-13
ad=1.7e-13
ps=1.68e-06
pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220.0 1430.0 0 0 {name=l93 lab=q_n}
C {lab_pin.sym} 1180.0 1400.0 0 0 {name=l94 lab=reset_n}
C {lab_pin.sym} 1220.0 1370.0 0 0 {name=l95 lab=vdd_logic}
C {lab_pin.sym} 1220.0 1400.0 0 0 {name=l96 lab=vdd_logic}
T {NAND pull-up} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1660 0 0 {name=mlatqn2
w=0.5u
l=0.13u
ng=1
as=1.7e-13
ad=1.7e-13
ps=1.68e-06
pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20.0 1690.0 0 0 {name=l97 lab=q_n}
C {lab_pin.sym} -20.0 1660.0 0 0 {name=l98 lab=q}
C {lab_pin.sym} 20.0 1630.0 0 0 {name=l99 lab=vdd_logic}
C {lab_pin.sym} 20.0 1660.0 0 0 {name=l100 lab=vdd_logic}
T {NAND pull-up} 40 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1660 0 0 {name=mlatqn3
w=0.6u
l=0.13u
ng=1
as=2.04e-13
ad=2.04e-13
ps=1.88e-06
pd=1.88e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420.0 1630.0 0 0 {name=l101 lab=q_n}
C {lab_pin.sym} 380.0 1660.0 0 0 {name=l102 lab=reset_n}
C {lab_pin.sym} 420.0 1690.0 0 0 {name=l103 lab=qn_mid}
C {lab_pin.sym} 420.0 1660.0 0 0 {name=l104 lab=vss}
T {NAND series pull-down} 440 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1660 0 0 {name=mlatqn4
w=0.6u
l=0.13u
ng=1
as=2.04e-13
ad=2.04e-13
ps=1.88e-06
pd=1.88e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820.0 1630.0 0 0 {name=l105 lab=qn_mid}
C {lab_pin.sym} 780.0 1660.0 0 0 {name=l106 lab=q}
C {lab_pin.sym} 820.0 1690.0 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820.0 1660.0 0 0 {name=l108 lab=vss}
T {NAND series pull-down} 840 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1660 0 0 {name=moutp
w=2u
l=0.13u
ng=1
as=6.8e-13
ad=6.8e-13
ps=4.68e-06
pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220.0 1690.0 0 0 {name=l109 lab=cmp}
C {lab_pin.sym} 1180.0 1660.0 0 0 {name=l110 lab=q_n}
C {lab_pin.sym} 1220.0 1630.0 0 0 {name=l111 lab=vdd_logic}
C {lab_pin.sym} 1220.0 1660.0 0 0 {name=l112 lab=vdd_logic}
T {drives the wire to the logic} 1240 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=moutn
w=1u
l=0.13u
ng=1
as=3.4e-13
ad=3.4e-13
ps=2.68e-06
pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20.0 1890.0 0 0 {name=l113 lab=cmp}
C {lab_pin.sym} -20.0 1920.0 0 0 {name=l114 lab=q_n}
C {lab_pin.sym} 20.0 1950.0 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20.0 1920.0 0 0 {name=l116 lab=vss}
T {drives the wire to the logic} 40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1920 0 0 {name=cref
w=36u
l=36u
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 400.0 1890.0 0 0 {name=l117 lab=vref}
C {lab_pin.sym} 400.0 1950.0 0 0 {name=l118 lab=vss}
T {about 2 pF, the same as on vsense, so the kickback stays common mode} 440 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1920 0 0 {name=cw_vsense
C=5f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 800.0 1890.0 0 0 {name=l119 lab=vsense}
C {lab_pin.sym} 800.0 1950.0 0 0 {name=l120 lab=vss}
T {route from the mirror} 840 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1920 0 0 {name=cw_vref
C=5f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 1200.0 1890.0 0 0 {name=l121 lab=vref}
C {lab_pin.sym} 1200.0 1950.0 0 0 {name=l122 lab=vss}
T {route from the pin} 1240 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2180 0 0 {name=cw_strobe
C=3f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 0.0 2150.0 0 0 {name=l123 lab=strobe}
C {lab_pin.sym} 0.0 2210.0 0 0 {name=l124 lab=vss}
T {route from the buffer} 40 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2180 0 0 {name=cw_strobe_n
C=3f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 400.0 2150.0 0 0 {name=l125 lab=strobe_n}
C {lab_pin.sym} 400.0 2210.0 0 0 {name=l126 lab=vss}
T {tail and reset gates} 440 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2180 0 0 {name=cw_tail
C=2f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 800.0 2150.0 0 0 {name=l127 lab=tail}
C {lab_pin.sym} 800.0 2210.0 0 0 {name=l128 lab=vss}
T {tail node} 840 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2180 0 0 {name=cw_xp
C=1f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 1200.0 2150.0 0 0 {name=l129 lab=xp}
C {lab_pin.sym} 1200.0 2210.0 0 0 {name=l130 lab=vss}
T {local} 1240 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2440 0 0 {name=cw_xn
C=1f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 0.0 2410.0 0 0 {name=l131 lab=xn}
C {lab_pin.sym} 0.0 2470.0 0 0 {name=l132 lab=vss}
T {local} 40 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2440 0 0 {name=cw_outp
C=2f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 400.0 2410.0 0 0 {name=l133 lab=outp}
C {lab_pin.sym} 400.0 2470.0 0 0 {name=l134 lab=vss}
T {local} 440 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2440 0 0 {name=cw_outn
C=2f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 800.0 2410.0 0 0 {name=l135 lab=outn}
C {lab_pin.sym} 800.0 2470.0 0 0 {name=l136 lab=vss}
T {local} 840 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2440 0 0 {name=cw_set_n
C=1f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 1200.0 2410.0 0 0 {name=l137 lab=set_n}
C {lab_pin.sym} 1200.0 2470.0 0 0 {name=l138 lab=vss}
T {local} 1240 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2700 0 0 {name=cw_reset_n
C=1f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 0.0 2670.0 0 0 {name=l139 lab=reset_n}
C {lab_pin.sym} 0.0 2730.0 0 0 {name=l140 lab=vss}
T {local} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2700 0 0 {name=cw_q
C=1f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 400.0 2670.0 0 0 {name=l141 lab=q}
C {lab_pin.sym} 400.0 2730.0 0 0 {name=l142 lab=vss}
T {local} 440 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2700 0 0 {name=cw_q_n
C=1f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 800.0 2670.0 0 0 {name=l143 lab=q_n}
C {lab_pin.sym} 800.0 2730.0 0 0 {name=l144 lab=vss}
T {local} 840 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2700 0 0 {name=cw_release
C=2f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 1200.0 2670.0 0 0 {name=l145 lab=release}
C {lab_pin.sym} 1200.0 2730.0 0 0 {name=l146 lab=vss}
T {reset gates} 1240 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2960 0 0 {name=cw_cmp
C=5f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 0.0 2930.0 0 0 {name=l147 lab=cmp}
C {lab_pin.sym} 0.0 2990.0 0 0 {name=l148 lab=vss}
T {route to the logic} 40 3000 0 0 0.2 0.2 {}
