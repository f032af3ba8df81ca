v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cal_comparator: PMOS-input StrongARM on vdd_logic, buffered into an SR latch of two cross-coupled NANDs; cmp is high when vsense > vref} 0 -1120 0 0 0.35 0.35 {}
C {iopin.sym} 0 -900 2 0 {name=p1 lab=vdd_logic}
C {iopin.sym} 0 -160 2 0 {name=p2 lab=vss}
C {ipin.sym} 660 -700 2 0 {name=p3 lab=vsense}
C {ipin.sym} 860 -700 0 0 {name=p4 lab=vref}
C {ipin.sym} 0 -710 0 0 {name=p5 lab=strobe}
C {opin.sym} 2440 -710 0 0 {name=p6 lab=cmp}

N 0 -900 120 -900 {lab=vdd_logic}
N 120 -900 760 -900 {lab=vdd_logic}
N 760 -900 1360 -900 {lab=vdd_logic}
N 1360 -900 1680 -900 {lab=vdd_logic}
N 1680 -900 1780 -900 {lab=vdd_logic}
N 1780 -900 1980 -900 {lab=vdd_logic}
N 1980 -900 2080 -900 {lab=vdd_logic}
N 2080 -900 2360 -900 {lab=vdd_logic}
N 0 -160 120 -160 {lab=vss}
N 120 -160 560 -160 {lab=vss}
N 560 -160 960 -160 {lab=vss}
N 960 -160 1360 -160 {lab=vss}
N 1360 -160 1730 -160 {lab=vss}
N 1730 -160 2030 -160 {lab=vss}
N 2030 -160 2360 -160 {lab=vss}

T {STROBE AND RELEASE INVERTERS} -200 -1020 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -780 0 0 {name=mclkp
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
T {fast reset edge} 190 -800 0 0 0.2 0.2 {}
N 120 -900 120 -810 {lab=vdd_logic}
N 120 -780 140 -780 {lab=vdd_logic}
N 140 -780 140 -810 {lab=vdd_logic}
N 140 -810 120 -810 {lab=vdd_logic}
N 120 -750 120 -710 {lab=strobe_n}
N 120 -710 120 -670 {lab=strobe_n}
N 120 -710 200 -710 {lab=strobe_n}
C {lab_pin.sym} 200 -710 2 0 {name=l1 lab=strobe_n}
N 80 -780 60 -780 {lab=strobe}
N 60 -780 60 -710 {lab=strobe}
N 60 -710 60 -640 {lab=strobe}
N 60 -640 80 -640 {lab=strobe}
N 60 -710 0 -710 {lab=strobe}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -640 0 0 {name=mclkn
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
T {weak on purpose, so the tail turns on over about 10 ns
and the kickback on the inputs stays small} -380 -665 0 0 0.2 0.2 {}
N 120 -640 140 -640 {lab=vss}
N 140 -640 140 -610 {lab=vss}
N 140 -610 120 -610 {lab=vss}
C {lab_pin.sym} 140 -610 2 0 {name=l65 lab=vss}
N 60 -640 60 -500 {lab=strobe}
N 60 -500 80 -500 {lab=strobe}
N 60 -500 60 -360 {lab=strobe}
N 60 -360 80 -360 {lab=strobe}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=mrelp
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
T {fast edge, so the resets open
before the slow tail turns on} -210 -520 0 0 0.2 0.2 {}
N 120 -500 140 -500 {lab=vdd_logic}
N 140 -500 140 -530 {lab=vdd_logic}
N 140 -530 120 -530 {lab=vdd_logic}
N 120 -530 120 -560 {lab=vdd_logic}
C {lab_pin.sym} 120 -560 0 0 {name=l66 lab=vdd_logic}
N 120 -470 120 -430 {lab=release}
N 120 -430 120 -390 {lab=release}
N 120 -430 200 -430 {lab=release}
C {lab_pin.sym} 200 -430 2 0 {name=l67 lab=release}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -360 0 0 {name=mreln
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
T {fast edge, so the resets open
before the slow tail turns on} -210 -380 0 0 0.2 0.2 {}
N 120 -360 140 -360 {lab=vss}
N 140 -360 140 -330 {lab=vss}
N 140 -330 120 -330 {lab=vss}
N 120 -330 120 -160 {lab=vss}

T {TAIL AND INPUT PAIR} 440 -1020 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -830 0 0 {name=mtail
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
T {wide so that it drops under 0.1 V of the 0.68 V VSG} 830 -850 0 0 0.2 0.2 {}
N 760 -900 760 -860 {lab=vdd_logic}
N 760 -830 780 -830 {lab=vdd_logic}
N 780 -830 780 -860 {lab=vdd_logic}
N 780 -860 760 -860 {lab=vdd_logic}
N 720 -830 680 -830 {lab=strobe_n}
C {lab_pin.sym} 680 -830 0 0 {name=l2 lab=strobe_n}
N 760 -800 760 -760 {lab=tail}
N 560 -760 760 -760 {lab=tail}
N 760 -760 960 -760 {lab=tail}
C {lab_wire.sym} 760 -760 0 0 {name=l3 lab=tail}
N 560 -760 560 -730 {lab=tail}
N 960 -760 960 -730 {lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -700 0 1 {name=minp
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
T {12 um2 for about 0.9 mV offset sigma} 300 -760 0 0 0.2 0.2 {}
N 600 -700 660 -700 {lab=vsense}
N 560 -700 540 -700 {lab=vdd_logic}
C {lab_pin.sym} 540 -700 0 0 {name=l4 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -700 0 0 {name=minn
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
T {matched to minp} 1040 -740 0 0 0.2 0.2 {}
N 920 -700 860 -700 {lab=vref}
N 960 -700 980 -700 {lab=vdd_logic}
C {lab_pin.sym} 980 -700 2 0 {name=l5 lab=vdd_logic}
N 560 -670 560 -630 {lab=xp}
N 560 -630 560 -590 {lab=xp}
C {lab_wire.sym} 560 -630 0 0 {name=l6 lab=xp}
N 960 -670 960 -630 {lab=xn}
N 960 -630 960 -590 {lab=xn}
C {lab_wire.sym} 960 -630 0 0 {name=l7 lab=xn}

T {REGENERATION} 640 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -560 0 1 {name=mlatp1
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
T {minimum length for speed} 650 -630 0 0 0.2 0.2 {}
N 560 -560 540 -560 {lab=vdd_logic}
C {lab_pin.sym} 540 -560 0 0 {name=l8 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -560 0 0 {name=mlatp2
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
T {matched to mlatp1} 760 -600 0 0 0.2 0.2 {}
N 960 -560 980 -560 {lab=vdd_logic}
C {lab_pin.sym} 980 -560 2 0 {name=l9 lab=vdd_logic}
N 560 -530 560 -500 {lab=outn}
N 560 -500 560 -470 {lab=outn}
N 560 -470 560 -370 {lab=outn}
C {lab_wire.sym} 560 -470 0 0 {name=l10 lab=outn}
N 960 -530 960 -500 {lab=outp}
N 960 -500 960 -410 {lab=outp}
N 960 -410 960 -370 {lab=outp}
C {lab_wire.sym} 960 -410 0 0 {name=l11 lab=outp}
N 600 -560 640 -560 {lab=outp}
N 640 -560 640 -410 {lab=outp}
N 640 -410 640 -340 {lab=outp}
N 640 -340 600 -340 {lab=outp}
N 920 -560 880 -560 {lab=outn}
N 880 -560 880 -470 {lab=outn}
N 880 -470 880 -340 {lab=outn}
N 880 -340 920 -340 {lab=outn}
T {cross-coupling: each side's gates from the other side's output} 660 -500 0 0 0.2 0.2 {layer=4}
N 560 -470 880 -470 {lab=outn}
N 960 -410 640 -410 {lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -340 0 1 {name=mlatn1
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
T {minimum length for speed} 660 -320 0 0 0.2 0.2 {}
N 560 -340 540 -340 {lab=vss}
N 540 -340 540 -310 {lab=vss}
N 540 -310 560 -310 {lab=vss}
N 560 -310 560 -160 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -340 0 0 {name=mlatn2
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
T {matched to mlatn1} 1000 -320 0 0 0.2 0.2 {}
N 960 -340 980 -340 {lab=vss}
N 980 -340 980 -310 {lab=vss}
N 980 -310 960 -310 {lab=vss}
N 960 -310 960 -160 {lab=vss}

T {RESET SWITCHES} 250 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=mrstxp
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
T {clears xp so that no
charge carries over} 240 -680 0 0 0.2 0.2 {}
N 420 -630 560 -630 {lab=xp}
N 380 -600 360 -600 {lab=release}
C {lab_pin.sym} 360 -600 0 0 {name=l12 lab=release}
N 420 -600 440 -600 {lab=vss}
N 440 -600 440 -570 {lab=vss}
N 440 -570 420 -570 {lab=vss}
N 420 -570 420 -550 {lab=vss}
C {lab_pin.sym} 420 -550 0 0 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -470 0 0 {name=mrston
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
T {clears outn while
the strobe is low} 240 -530 0 0 0.2 0.2 {}
N 420 -500 560 -500 {lab=outn}
N 380 -470 360 -470 {lab=release}
C {lab_pin.sym} 360 -470 0 0 {name=l14 lab=release}
N 420 -470 440 -470 {lab=vss}
N 440 -470 440 -440 {lab=vss}
N 440 -440 420 -440 {lab=vss}
N 420 -440 420 -420 {lab=vss}
C {lab_pin.sym} 420 -420 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -600 0 1 {name=mrstxn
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
T {clears xn so that no
charge carries over} 1160 -660 0 0 0.2 0.2 {}
N 960 -630 1100 -630 {lab=xn}
N 1140 -600 1160 -600 {lab=release}
C {lab_pin.sym} 1160 -600 2 0 {name=l16 lab=release}
N 1100 -600 1080 -600 {lab=vss}
N 1080 -600 1080 -570 {lab=vss}
N 1080 -570 1100 -570 {lab=vss}
N 1100 -570 1100 -550 {lab=vss}
C {lab_pin.sym} 1100 -550 2 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -470 0 1 {name=mrstop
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
T {clears outp while
the strobe is low} 1160 -530 0 0 0.2 0.2 {}
N 960 -500 1100 -500 {lab=outp}
N 1140 -470 1160 -470 {lab=release}
C {lab_pin.sym} 1160 -470 2 0 {name=l18 lab=release}
N 1100 -470 1080 -470 {lab=vss}
N 1080 -470 1080 -440 {lab=vss}
N 1080 -440 1100 -440 {lab=vss}
N 1100 -440 1100 -420 {lab=vss}
C {lab_pin.sym} 1100 -420 2 0 {name=l19 lab=vss}

T {OUTPUT BUFFERS} 1240 -1020 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -780 0 0 {name=mbufpp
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
T {isolates outp from the latch, whose
input load depends on its state} 1240 -980 0 0 0.2 0.2 {}
N 1360 -900 1360 -810 {lab=vdd_logic}
N 1360 -780 1380 -780 {lab=vdd_logic}
N 1380 -780 1380 -810 {lab=vdd_logic}
N 1380 -810 1360 -810 {lab=vdd_logic}
N 1360 -750 1360 -710 {lab=set_n}
N 1360 -710 1360 -670 {lab=set_n}
N 1360 -710 1440 -710 {lab=set_n}
C {lab_pin.sym} 1440 -710 2 0 {name=l20 lab=set_n}
N 1320 -780 1300 -780 {lab=outp}
N 1300 -780 1300 -710 {lab=outp}
N 1300 -710 1300 -640 {lab=outp}
N 1300 -640 1320 -640 {lab=outp}
N 1300 -710 1260 -710 {lab=outp}
C {lab_pin.sym} 1260 -710 0 0 {name=l21 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -640 0 0 {name=mbufpn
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
T {pull-down of the outp buffer} 1420 -640 0 0 0.2 0.2 {}
N 1360 -640 1380 -640 {lab=vss}
N 1380 -640 1380 -610 {lab=vss}
N 1380 -610 1360 -610 {lab=vss}
N 1360 -610 1360 -580 {lab=vss}
C {lab_pin.sym} 1360 -580 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -460 0 0 {name=mbufnp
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
T {matched to mbufpp} 1420 -480 0 0 0.2 0.2 {}
N 1360 -490 1360 -510 {lab=vdd_logic}
C {lab_pin.sym} 1360 -510 0 0 {name=l23 lab=vdd_logic}
N 1360 -460 1380 -460 {lab=vdd_logic}
N 1380 -460 1380 -490 {lab=vdd_logic}
N 1380 -490 1360 -490 {lab=vdd_logic}
N 1360 -430 1360 -390 {lab=reset_n}
N 1360 -390 1360 -350 {lab=reset_n}
N 1360 -390 1440 -390 {lab=reset_n}
C {lab_pin.sym} 1440 -390 2 0 {name=l24 lab=reset_n}
N 1320 -460 1300 -460 {lab=outn}
N 1300 -460 1300 -390 {lab=outn}
N 1300 -390 1300 -320 {lab=outn}
N 1300 -320 1320 -320 {lab=outn}
N 1300 -390 1260 -390 {lab=outn}
C {lab_pin.sym} 1260 -390 0 0 {name=l25 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -320 0 0 {name=mbufnn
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
T {matched to mbufpn} 1420 -320 0 0 0.2 0.2 {}
N 1360 -320 1380 -320 {lab=vss}
N 1380 -320 1380 -290 {lab=vss}
N 1380 -290 1360 -290 {lab=vss}
N 1360 -290 1360 -160 {lab=vss}

T {SR LATCH: NAND(set_n, q_n) = q, NAND(reset_n, q) = q_n} 1580 -1020 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -780 0 0 {name=mlatq1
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
T {NAND pull-up} 1620 -960 0 0 0.2 0.2 {}
N 1680 -900 1680 -810 {lab=vdd_logic}
N 1680 -780 1700 -780 {lab=vdd_logic}
N 1700 -780 1700 -810 {lab=vdd_logic}
N 1700 -810 1680 -810 {lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -780 0 1 {name=mlatq2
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
T {NAND pull-up} 1760 -960 0 0 0.2 0.2 {}
N 1780 -900 1780 -810 {lab=vdd_logic}
N 1780 -780 1760 -780 {lab=vdd_logic}
N 1760 -780 1760 -810 {lab=vdd_logic}
N 1760 -810 1780 -810 {lab=vdd_logic}
N 1680 -750 1680 -720 {lab=q}
N 1780 -750 1780 -720 {lab=q}
N 1680 -720 1730 -720 {lab=q}
N 1730 -720 1780 -720 {lab=q}
N 1730 -720 1730 -650 {lab=q}
C {lab_wire.sym} 1730 -720 0 0 {name=l26 lab=q}
N 1640 -780 1620 -780 {lab=set_n}
N 1620 -780 1620 -700 {lab=set_n}
N 1620 -700 1620 -620 {lab=set_n}
N 1620 -620 1690 -620 {lab=set_n}
N 1620 -700 1580 -700 {lab=set_n}
C {lab_pin.sym} 1580 -700 0 0 {name=l27 lab=set_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 -620 0 0 {name=mlatq3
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
T {NAND series pull-down} 1560 -580 0 0 0.2 0.2 {}
N 1730 -620 1750 -620 {lab=vss}
C {lab_pin.sym} 1750 -620 2 0 {name=l28 lab=vss}
N 1730 -590 1730 -560 {lab=q_mid}
N 1730 -560 1730 -530 {lab=q_mid}
C {lab_wire.sym} 1730 -560 0 0 {name=l29 lab=q_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -500 0 1 {name=mlatq4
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
T {NAND series pull-down} 1560 -460 0 0 0.2 0.2 {}
N 1730 -500 1710 -500 {lab=vss}
N 1710 -500 1710 -470 {lab=vss}
N 1710 -470 1730 -470 {lab=vss}
N 1730 -470 1730 -160 {lab=vss}
N 1820 -780 1860 -780 {lab=q_n}
N 1860 -780 1860 -680 {lab=q_n}
N 1860 -680 1860 -500 {lab=q_n}
N 1860 -500 1770 -500 {lab=q_n}

N 1780 -720 1900 -720 {lab=q}
N 2030 -680 1860 -680 {lab=q_n}
T {cross-coupling} 1820 -620 0 0 0.2 0.2 {layer=4}

C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -780 0 0 {name=mlatqn2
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
T {NAND pull-up} 1920 -960 0 0 0.2 0.2 {}
N 1980 -900 1980 -810 {lab=vdd_logic}
N 1980 -780 2000 -780 {lab=vdd_logic}
N 2000 -780 2000 -810 {lab=vdd_logic}
N 2000 -810 1980 -810 {lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -780 0 1 {name=mlatqn1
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
T {NAND pull-up} 2060 -960 0 0 0.2 0.2 {}
N 2080 -900 2080 -810 {lab=vdd_logic}
N 2080 -780 2060 -780 {lab=vdd_logic}
N 2060 -780 2060 -810 {lab=vdd_logic}
N 2060 -810 2080 -810 {lab=vdd_logic}
N 1980 -750 1980 -720 {lab=q_n}
N 2080 -750 2080 -720 {lab=q_n}
N 1980 -720 2030 -720 {lab=q_n}
N 2030 -720 2080 -720 {lab=q_n}
N 2030 -720 2030 -680 {lab=q_n}
N 2030 -680 2030 -650 {lab=q_n}
C {lab_wire.sym} 2080 -720 0 0 {name=l30 lab=q_n}
N 1940 -780 1900 -780 {lab=q}
N 1900 -780 1900 -720 {lab=q}
N 1900 -720 1900 -500 {lab=q}
N 1900 -500 1990 -500 {lab=q}
N 2120 -780 2140 -780 {lab=reset_n}
N 2140 -780 2140 -700 {lab=reset_n}
N 2140 -700 2140 -620 {lab=reset_n}
N 2140 -620 2070 -620 {lab=reset_n}
N 2140 -700 2180 -700 {lab=reset_n}
C {lab_pin.sym} 2180 -700 2 0 {name=l31 lab=reset_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -620 0 1 {name=mlatqn3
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
T {NAND series pull-down} 2100 -580 0 0 0.2 0.2 {}
N 2030 -620 2010 -620 {lab=vss}
C {lab_pin.sym} 2010 -620 0 0 {name=l32 lab=vss}
N 2030 -590 2030 -560 {lab=qn_mid}
N 2030 -560 2030 -530 {lab=qn_mid}
C {lab_wire.sym} 2030 -560 0 0 {name=l33 lab=qn_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 -500 0 0 {name=mlatqn4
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
T {NAND series pull-down} 2100 -460 0 0 0.2 0.2 {}
N 2030 -500 2050 -500 {lab=vss}
N 2050 -500 2050 -470 {lab=vss}
N 2050 -470 2030 -470 {lab=vss}
N 2030 -470 2030 -160 {lab=vss}

T {OUTPUT INVERTER} 2260 -1020 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -780 0 0 {name=moutp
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
T {drives the wire to the logic} 2420 -800 0 0 0.2 0.2 {}
N 2360 -900 2360 -810 {lab=vdd_logic}
N 2360 -780 2380 -780 {lab=vdd_logic}
N 2380 -780 2380 -810 {lab=vdd_logic}
N 2380 -810 2360 -810 {lab=vdd_logic}
N 2360 -750 2360 -710 {lab=cmp}
N 2360 -710 2360 -670 {lab=cmp}
N 2360 -710 2440 -710 {lab=cmp}
N 2320 -780 2300 -780 {lab=q_n}
N 2300 -780 2300 -710 {lab=q_n}
N 2300 -710 2300 -640 {lab=q_n}
N 2300 -640 2320 -640 {lab=q_n}
N 2300 -710 2260 -710 {lab=q_n}
C {lab_pin.sym} 2260 -710 0 0 {name=l34 lab=q_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -640 0 0 {name=moutn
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
T {drives the wire to the logic} 2420 -620 0 0 0.2 0.2 {}
N 2360 -640 2380 -640 {lab=vss}
N 2380 -640 2380 -610 {lab=vss}
N 2380 -610 2360 -610 {lab=vss}
N 2360 -610 2360 -160 {lab=vss}

T {VREF DECOUPLING} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 60 60 0 0 {name=cref
w=36u
l=36u
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 60 30 0 0 {name=l35 lab=vref}
C {lab_pin.sym} 60 90 0 0 {name=l36 lab=vss}
T {about 2 pF, the same as on vsense,
so the kickback stays common mode} 40 120 0 0 0.2 0.2 {}

T {WIRE LOADS} 400 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 440 60 0 0 {name=cw_vsense
C=5f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l37 lab=vsense}
C {lab_pin.sym} 440 90 0 0 {name=l38 lab=vss}
T {route from the mirror} 420 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 60 0 0 {name=cw_vref
C=5f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 600 30 0 0 {name=l39 lab=vref}
C {lab_pin.sym} 600 90 0 0 {name=l40 lab=vss}
T {route from the pin} 580 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 60 0 0 {name=cw_strobe
C=3f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 760 30 0 0 {name=l41 lab=strobe}
C {lab_pin.sym} 760 90 0 0 {name=l42 lab=vss}
T {route from the buffer} 740 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 60 0 0 {name=cw_strobe_n
C=3f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l43 lab=strobe_n}
C {lab_pin.sym} 920 90 0 0 {name=l44 lab=vss}
T {tail and reset gates} 900 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 60 0 0 {name=cw_tail
C=2f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 1080 30 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 1080 90 0 0 {name=l46 lab=vss}
T {tail node} 1060 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 60 0 0 {name=cw_xp
C=1f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 1240 30 0 0 {name=l47 lab=xp}
C {lab_pin.sym} 1240 90 0 0 {name=l48 lab=vss}
T {local} 1220 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 60 0 0 {name=cw_xn
C=1f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 1400 30 0 0 {name=l49 lab=xn}
C {lab_pin.sym} 1400 90 0 0 {name=l50 lab=vss}
T {local} 1380 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 60 0 0 {name=cw_outp
C=2f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 1560 30 0 0 {name=l51 lab=outp}
C {lab_pin.sym} 1560 90 0 0 {name=l52 lab=vss}
T {local} 1540 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 60 0 0 {name=cw_outn
C=2f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 1720 90 0 0 {name=l54 lab=vss}
T {local} 1700 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 60 0 0 {name=cw_set_n
C=1f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 1880 30 0 0 {name=l55 lab=set_n}
C {lab_pin.sym} 1880 90 0 0 {name=l56 lab=vss}
T {local} 1860 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2040 60 0 0 {name=cw_reset_n
C=1f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 2040 30 0 0 {name=l57 lab=reset_n}
C {lab_pin.sym} 2040 90 0 0 {name=l58 lab=vss}
T {local} 2020 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 60 0 0 {name=cw_q
C=1f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 2200 30 0 0 {name=l59 lab=q}
C {lab_pin.sym} 2200 90 0 0 {name=l60 lab=vss}
T {local} 2180 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2360 60 0 0 {name=cw_q_n
C=1f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 2360 30 0 0 {name=l61 lab=q_n}
C {lab_pin.sym} 2360 90 0 0 {name=l62 lab=vss}
T {local} 2340 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 60 0 0 {name=cw_cmp
C=5f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l63 lab=cmp}
C {lab_pin.sym} 2520 90 0 0 {name=l64 lab=vss}
T {route to the logic} 2500 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2680 60 0 0 {name=cw_release
C=2f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 2680 30 0 0 {name=l68 lab=release}
C {lab_pin.sym} 2680 90 0 0 {name=l69 lab=vss}
T {reset gates} 2660 120 0 0 0.2 0.2 {}
