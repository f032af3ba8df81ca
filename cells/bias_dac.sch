v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dac: cascoded NMOS mirror of I_ref, I_dac = I_u (24 + code), and half a unit after the search} 100 -900 0 0 0.35 0.35 {}
C {iopin.sym} 120 -160 2 0 {name=p1 lab=vss}
C {ipin.sym} 120 -470 0 0 {name=p2 lab=iref}
C {opin.sym} 2620 -640 0 0 {name=p3 lab=idac}
C {ipin.sym} 860 -560 0 0 {name=p4 lab=b0}
C {ipin.sym} 1180 -560 0 0 {name=p5 lab=b1}
C {ipin.sym} 1500 -560 0 0 {name=p6 lab=b2}
C {ipin.sym} 1820 -560 0 0 {name=p7 lab=b3}
C {ipin.sym} 2140 -560 0 0 {name=p8 lab=b4}
C {ipin.sym} 2460 -560 0 0 {name=p9 lab=half}

T {iref: cascode gate line} 1000 -500 0 0 0.25 0.25 {layer=4}
N 120 -470 180 -470 {lab=iref}
N 180 -470 220 -470 {lab=iref}
N 220 -470 500 -470 {lab=iref}
N 500 -470 900 -470 {lab=iref}
N 900 -470 1220 -470 {lab=iref}
N 1220 -470 1540 -470 {lab=iref}
N 1540 -470 1860 -470 {lab=iref}
N 1860 -470 2180 -470 {lab=iref}
N 2180 -470 2500 -470 {lab=iref}

T {nref: unit gate line} 1000 -340 0 0 0.25 0.25 {layer=4}
N 180 -310 220 -310 {lab=nref}
N 220 -310 500 -310 {lab=nref}
C {lab_wire.sym} 500 -310 0 0 {name=l1 lab=nref}
N 500 -310 900 -310 {lab=nref}
N 900 -310 1220 -310 {lab=nref}
N 1220 -310 1540 -310 {lab=nref}
N 1540 -310 1860 -310 {lab=nref}
N 1860 -310 2180 -310 {lab=nref}
N 2180 -310 2500 -310 {lab=nref}

N 540 -640 940 -640 {lab=idac}
N 940 -640 1260 -640 {lab=idac}
N 1260 -640 1580 -640 {lab=idac}
N 1580 -640 1900 -640 {lab=idac}
N 1900 -640 2220 -640 {lab=idac}
N 2220 -640 2540 -640 {lab=idac}
N 2540 -640 2620 -640 {lab=idac}

N 120 -160 220 -160 {lab=vss}
N 220 -160 540 -160 {lab=vss}
N 540 -160 940 -160 {lab=vss}
N 940 -160 1260 -160 {lab=vss}
N 1260 -160 1580 -160 {lab=vss}
N 1580 -160 1900 -160 {lab=vss}
N 1900 -160 2220 -160 {lab=vss}
N 2220 -160 2540 -160 {lab=vss}

T {REFERENCE DIODES} 100 -780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=Mrefcas
w=16u
l=0.5u
ng=8
as=3.34e-12
ad=3.34e-12
ps=2.134e-05
pd=2.134e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {cascode bias, 8 cascode units} 290 -420 0 0 0.2 0.2 {}
N 180 -400 180 -470 {lab=iref}
N 220 -430 220 -470 {lab=iref}
N 220 -400 240 -400 {lab=vss}
C {lab_pin.sym} 240 -400 2 0 {name=l2 lab=vss}
N 220 -370 220 -310 {lab=nref}
N 220 -310 220 -270 {lab=nref}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=Mref
w=16u
l=2u
ng=8
as=3.34e-12
ad=3.34e-12
ps=2.134e-05
pd=2.134e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {8 units, so I_u = I_ref / 8} 290 -260 0 0 0.2 0.2 {}
N 180 -240 180 -310 {lab=nref}
N 220 -240 240 -240 {lab=vss}
N 240 -240 240 -210 {lab=vss}
N 240 -210 220 -210 {lab=vss}
N 220 -210 220 -160 {lab=vss}

T {FIXED PART} 440 -780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -400 0 0 {name=Mcasfixed
w=48u
l=0.5u
ng=24
as=9.42e-12
ad=9.42e-12
ps=5.942e-05
pd=5.942e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {holds the unit drains at the diode voltage} 610 -420 0 0 0.2 0.2 {}
N 540 -640 540 -430 {lab=idac}
N 500 -400 500 -470 {lab=iref}
N 540 -400 560 -400 {lab=vss}
C {lab_pin.sym} 560 -400 2 0 {name=l3 lab=vss}
N 540 -370 540 -340 {lab=nfixed}
N 540 -340 540 -270 {lab=nfixed}
C {lab_wire.sym} 540 -340 0 0 {name=l4 lab=nfixed}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -240 0 0 {name=Mfixed
w=48u
l=2u
ng=24
as=9.42e-12
ad=9.42e-12
ps=5.942e-05
pd=5.942e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {24 units, always on while biased} 610 -260 0 0 0.2 0.2 {}
N 500 -240 500 -310 {lab=nref}
N 540 -240 560 -240 {lab=vss}
N 560 -240 560 -210 {lab=vss}
N 560 -210 540 -210 {lab=vss}
N 540 -210 540 -160 {lab=vss}

T {BINARY UNITS: switch, cascode and unit stacked; bit k has 2^k units} 840 -780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -560 0 0 {name=Ms0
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
T {switch scaled with its unit} 1010 -580 0 0 0.2 0.2 {}
N 940 -640 940 -590 {lab=idac}
N 900 -560 860 -560 {lab=b0}
N 940 -560 960 -560 {lab=vss}
C {lab_pin.sym} 960 -560 2 0 {name=l5 lab=vss}
N 940 -530 940 -500 {lab=ns0}
N 940 -500 940 -430 {lab=ns0}
C {lab_wire.sym} 940 -500 0 0 {name=l6 lab=ns0}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -400 0 0 {name=Mcas0
w=2u
l=0.5u
ng=1
as=6.8e-13
ad=6.8e-13
ps=4.68e-06
pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {cascode at the diode density} 1010 -420 0 0 0.2 0.2 {}
N 900 -400 900 -470 {lab=iref}
N 940 -400 960 -400 {lab=vss}
C {lab_pin.sym} 960 -400 2 0 {name=l7 lab=vss}
N 940 -370 940 -340 {lab=nu0}
N 940 -340 940 -270 {lab=nu0}
C {lab_wire.sym} 940 -340 0 0 {name=l8 lab=nu0}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -240 0 0 {name=Mu0
w=2u
l=2u
ng=1
as=6.8e-13
ad=6.8e-13
ps=4.68e-06
pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {1 unit, 2x2 um for matching} 1010 -260 0 0 0.2 0.2 {}
N 900 -240 900 -310 {lab=nref}
N 940 -240 960 -240 {lab=vss}
N 960 -240 960 -210 {lab=vss}
N 960 -210 940 -210 {lab=vss}
N 940 -210 940 -160 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -560 0 0 {name=Ms1
w=2u
l=0.13u
ng=2
as=5.3e-13
ad=5.3e-13
ps=4.06e-06
pd=4.06e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {switch scaled with its unit} 1330 -580 0 0 0.2 0.2 {}
N 1260 -640 1260 -590 {lab=idac}
N 1220 -560 1180 -560 {lab=b1}
N 1260 -560 1280 -560 {lab=vss}
C {lab_pin.sym} 1280 -560 2 0 {name=l9 lab=vss}
N 1260 -530 1260 -500 {lab=ns1}
N 1260 -500 1260 -430 {lab=ns1}
C {lab_wire.sym} 1260 -500 0 0 {name=l10 lab=ns1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -400 0 0 {name=Mcas1
w=4u
l=0.5u
ng=2
as=1.06e-12
ad=1.06e-12
ps=7.06e-06
pd=7.06e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {cascode at the diode density} 1330 -420 0 0 0.2 0.2 {}
N 1220 -400 1220 -470 {lab=iref}
N 1260 -400 1280 -400 {lab=vss}
C {lab_pin.sym} 1280 -400 2 0 {name=l11 lab=vss}
N 1260 -370 1260 -340 {lab=nu1}
N 1260 -340 1260 -270 {lab=nu1}
C {lab_wire.sym} 1260 -340 0 0 {name=l12 lab=nu1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -240 0 0 {name=Mu1
w=4u
l=2u
ng=2
as=1.06e-12
ad=1.06e-12
ps=7.06e-06
pd=7.06e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {2 units} 1330 -260 0 0 0.2 0.2 {}
N 1220 -240 1220 -310 {lab=nref}
N 1260 -240 1280 -240 {lab=vss}
N 1280 -240 1280 -210 {lab=vss}
N 1280 -210 1260 -210 {lab=vss}
N 1260 -210 1260 -160 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -560 0 0 {name=Ms2
w=4u
l=0.13u
ng=4
as=9.1e-13
ad=9.1e-13
ps=6.82e-06
pd=6.82e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {switch scaled with its unit} 1650 -580 0 0 0.2 0.2 {}
N 1580 -640 1580 -590 {lab=idac}
N 1540 -560 1500 -560 {lab=b2}
N 1580 -560 1600 -560 {lab=vss}
C {lab_pin.sym} 1600 -560 2 0 {name=l13 lab=vss}
N 1580 -530 1580 -500 {lab=ns2}
N 1580 -500 1580 -430 {lab=ns2}
C {lab_wire.sym} 1580 -500 0 0 {name=l14 lab=ns2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -400 0 0 {name=Mcas2
w=8u
l=0.5u
ng=4
as=1.82e-12
ad=1.82e-12
ps=1.182e-05
pd=1.182e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {cascode at the diode density} 1650 -420 0 0 0.2 0.2 {}
N 1540 -400 1540 -470 {lab=iref}
N 1580 -400 1600 -400 {lab=vss}
C {lab_pin.sym} 1600 -400 2 0 {name=l15 lab=vss}
N 1580 -370 1580 -340 {lab=nu2}
N 1580 -340 1580 -270 {lab=nu2}
C {lab_wire.sym} 1580 -340 0 0 {name=l16 lab=nu2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -240 0 0 {name=Mu2
w=8u
l=2u
ng=4
as=1.82e-12
ad=1.82e-12
ps=1.182e-05
pd=1.182e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {4 units} 1650 -260 0 0 0.2 0.2 {}
N 1540 -240 1540 -310 {lab=nref}
N 1580 -240 1600 -240 {lab=vss}
N 1600 -240 1600 -210 {lab=vss}
N 1600 -210 1580 -210 {lab=vss}
N 1580 -210 1580 -160 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -560 0 0 {name=Ms3
w=8u
l=0.13u
ng=8
as=1.67e-12
ad=1.67e-12
ps=1.234e-05
pd=1.234e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {switch scaled with its unit} 1970 -580 0 0 0.2 0.2 {}
N 1900 -640 1900 -590 {lab=idac}
N 1860 -560 1820 -560 {lab=b3}
N 1900 -560 1920 -560 {lab=vss}
C {lab_pin.sym} 1920 -560 2 0 {name=l17 lab=vss}
N 1900 -530 1900 -500 {lab=ns3}
N 1900 -500 1900 -430 {lab=ns3}
C {lab_wire.sym} 1900 -500 0 0 {name=l18 lab=ns3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -400 0 0 {name=Mcas3
w=16u
l=0.5u
ng=8
as=3.34e-12
ad=3.34e-12
ps=2.134e-05
pd=2.134e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {cascode at the diode density} 1970 -420 0 0 0.2 0.2 {}
N 1860 -400 1860 -470 {lab=iref}
N 1900 -400 1920 -400 {lab=vss}
C {lab_pin.sym} 1920 -400 2 0 {name=l19 lab=vss}
N 1900 -370 1900 -340 {lab=nu3}
N 1900 -340 1900 -270 {lab=nu3}
C {lab_wire.sym} 1900 -340 0 0 {name=l20 lab=nu3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -240 0 0 {name=Mu3
w=16u
l=2u
ng=8
as=3.34e-12
ad=3.34e-12
ps=2.134e-05
pd=2.134e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {8 units} 1970 -260 0 0 0.2 0.2 {}
N 1860 -240 1860 -310 {lab=nref}
N 1900 -240 1920 -240 {lab=vss}
N 1920 -240 1920 -210 {lab=vss}
N 1920 -210 1900 -210 {lab=vss}
N 1900 -210 1900 -160 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -560 0 0 {name=Ms4
w=16u
l=0.13u
ng=16
as=3.19e-12
ad=3.19e-12
ps=2.338e-05
pd=2.338e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {switch scaled with its unit} 2290 -580 0 0 0.2 0.2 {}
N 2220 -640 2220 -590 {lab=idac}
N 2180 -560 2140 -560 {lab=b4}
N 2220 -560 2240 -560 {lab=vss}
C {lab_pin.sym} 2240 -560 2 0 {name=l21 lab=vss}
N 2220 -530 2220 -500 {lab=ns4}
N 2220 -500 2220 -430 {lab=ns4}
C {lab_wire.sym} 2220 -500 0 0 {name=l22 lab=ns4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -400 0 0 {name=Mcas4
w=32u
l=0.5u
ng=16
as=6.38e-12
ad=6.38e-12
ps=4.038e-05
pd=4.038e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {cascode at the diode density} 2290 -420 0 0 0.2 0.2 {}
N 2180 -400 2180 -470 {lab=iref}
N 2220 -400 2240 -400 {lab=vss}
C {lab_pin.sym} 2240 -400 2 0 {name=l23 lab=vss}
N 2220 -370 2220 -340 {lab=nu4}
N 2220 -340 2220 -270 {lab=nu4}
C {lab_wire.sym} 2220 -340 0 0 {name=l24 lab=nu4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -240 0 0 {name=Mu4
w=32u
l=2u
ng=16
as=6.38e-12
ad=6.38e-12
ps=4.038e-05
pd=4.038e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {16 units} 2290 -260 0 0 0.2 0.2 {}
N 2180 -240 2180 -310 {lab=nref}
N 2220 -240 2240 -240 {lab=vss}
N 2240 -240 2240 -210 {lab=vss}
N 2240 -210 2220 -210 {lab=vss}
N 2220 -210 2220 -160 {lab=vss}

T {HALF UNIT} 2440 -780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -560 0 0 {name=Msh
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
T {on after the search} 2610 -580 0 0 0.2 0.2 {}
N 2540 -640 2540 -590 {lab=idac}
N 2500 -560 2460 -560 {lab=half}
N 2540 -560 2560 -560 {lab=vss}
C {lab_pin.sym} 2560 -560 2 0 {name=l25 lab=vss}
N 2540 -530 2540 -500 {lab=nsh}
N 2540 -500 2540 -430 {lab=nsh}
C {lab_wire.sym} 2540 -500 0 0 {name=l26 lab=nsh}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -400 0 0 {name=Mcash
w=1u
l=0.5u
ng=1
as=3.4e-13
ad=3.4e-13
ps=2.68e-06
pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {cascode at the diode density} 2610 -420 0 0 0.2 0.2 {}
N 2500 -400 2500 -470 {lab=iref}
N 2540 -400 2560 -400 {lab=vss}
C {lab_pin.sym} 2560 -400 2 0 {name=l27 lab=vss}
N 2540 -370 2540 -340 {lab=nuh}
N 2540 -340 2540 -270 {lab=nuh}
C {lab_wire.sym} 2540 -340 0 0 {name=l28 lab=nuh}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -240 0 0 {name=Muh
w=1u
l=2u
ng=1
as=3.4e-13
ad=3.4e-13
ps=2.68e-06
pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
T {half width of a unit} 2610 -260 0 0 0.2 0.2 {}
N 2500 -240 2500 -310 {lab=nref}
N 2540 -240 2560 -240 {lab=vss}
N 2560 -240 2560 -210 {lab=vss}
N 2560 -210 2540 -210 {lab=vss}
N 2540 -210 2540 -160 {lab=vss}

T {WIRE LOADS} 100 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 140 60 0 0 {name=Cwire_nref
C=30f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 140 30 0 0 {name=l29 lab=nref}
C {lab_pin.sym} 140 90 0 0 {name=l30 lab=vss}
T {estimated wire load, gate line along the units} 120 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 60 0 0 {name=Cwire_iref
C=30f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l31 lab=iref}
C {lab_pin.sym} 500 90 0 0 {name=l32 lab=vss}
T {estimated wire load, cascode gate line} 480 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 60 0 0 {name=Cwire_idac
C=30f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l33 lab=idac}
C {lab_pin.sym} 860 90 0 0 {name=l34 lab=vss}
T {estimated wire load, drain line to the mirror} 840 120 0 0 0.2 0.2 {}
