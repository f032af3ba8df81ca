v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: placed by tools/xschem_place.tcl from cells/bias_mirror.cell} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p3 lab=idac}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vb}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vsense}
C {iopin.sym} -400 100 0 0 {name=p6 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Mdiode
w=64u
l=0.35u
ng=16
as=1.276e-11
ad=1.276e-11
ps=7.438e-05
pd=7.438e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20.0 130.0 0 0 {name=l1 lab=idac}
C {lab_pin.sym} -20.0 100.0 0 0 {name=l2 lab=idac}
C {lab_pin.sym} 20.0 70.0 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20.0 100.0 0 0 {name=l4 lab=vdda}
T {1 unit of 16 fingers, 4 um each} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=Mreplica
w=512u
l=0.35u
ng=128
as=9.788e-11
ad=9.788e-11
ps=0.0005649
pd=0.0005649
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 420.0 130.0 0 0 {name=l5 lab=vb}
C {lab_pin.sym} 380.0 100.0 0 0 {name=l6 lab=idac}
C {lab_pin.sym} 420.0 70.0 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 420.0 100.0 0 0 {name=l8 lab=vdda}
T {8 units, overdrive under 0.12 V at 0.95 mA cold} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=Msense
w=256u
l=0.35u
ng=64
as=4.924e-11
ad=4.924e-11
ps=0.0002846
pd=0.0002846
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820.0 130.0 0 0 {name=l9 lab=nsense}
C {lab_pin.sym} 780.0 100.0 0 0 {name=l10 lab=idac}
C {lab_pin.sym} 820.0 70.0 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 820.0 100.0 0 0 {name=l12 lab=vdda}
T {4 units, 269 um2 of output gate with Mreplica} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=Mcascode
w=128u
l=1u
ng=64
as=2.462e-11
ad=2.462e-11
ps=0.0001546
pd=0.0001546
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220.0 130.0 0 0 {name=l13 lab=vsense}
C {lab_pin.sym} 1180.0 100.0 0 0 {name=l14 lab=ncas}
C {lab_pin.sym} 1220.0 70.0 0 0 {name=l15 lab=nsense}
C {lab_pin.sym} 1220.0 100.0 0 0 {name=l16 lab=nsense}
T {holds the sense drain at vb, 64x the shifter} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=Mshift
w=2u
l=1u
ng=1
as=6.8e-13
ad=6.8e-13
ps=4.68e-06
pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20.0 390.0 0 0 {name=l17 lab=ncas}
C {lab_pin.sym} -20.0 360.0 0 0 {name=l18 lab=ncas}
C {lab_pin.sym} 20.0 330.0 0 0 {name=l19 lab=vb}
C {lab_pin.sym} 20.0 360.0 0 0 {name=l20 lab=vb}
T {one VSG below vb at the cascode's current density} 40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 360 0 0 {name=Mtap
w=4u
l=0.35u
ng=1
as=1.36e-12
ad=1.36e-12
ps=8.68e-06
pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 420.0 390.0 0 0 {name=l21 lab=ntap}
C {lab_pin.sym} 380.0 360.0 0 0 {name=l22 lab=idac}
C {lab_pin.sym} 420.0 330.0 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 420.0 360.0 0 0 {name=l24 lab=vdda}
T {one finger, I_dac / 16 for the shifter} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=Mtapdiode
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
C {lab_pin.sym} 820.0 330.0 0 0 {name=l25 lab=ntap}
C {lab_pin.sym} 780.0 360.0 0 0 {name=l26 lab=ntap}
C {lab_pin.sym} 820.0 390.0 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820.0 360.0 0 0 {name=l28 lab=vss}
T {long for a 1:1 copy into Msink} 840 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=Msink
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
C {lab_pin.sym} 1220.0 330.0 0 0 {name=l29 lab=ncas}
C {lab_pin.sym} 1180.0 360.0 0 0 {name=l30 lab=ntap}
C {lab_pin.sym} 1220.0 390.0 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220.0 360.0 0 0 {name=l32 lab=vss}
T {sinks the shifter current} 1240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=Mreturn
w=4u
l=0.35u
ng=1
as=1.36e-12
ad=1.36e-12
ps=8.68e-06
pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20.0 650.0 0 0 {name=l33 lab=vb}
C {lab_pin.sym} -20.0 620.0 0 0 {name=l34 lab=idac}
C {lab_pin.sym} 20.0 590.0 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 20.0 620.0 0 0 {name=l36 lab=vdda}
T {one finger returns the shifter current to vb} 40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 620 0 0 {name=Rsense1
w=2u
l=68.6u
b=0
body=vss
model=rsil
spiceprefix=X}
C {lab_pin.sym} 400.0 590.0 0 0 {name=l37 lab=vsense}
C {lab_pin.sym} 400.0 650.0 0 0 {name=l38 lab=nr1}
T {R_s in four segments of 243 ohm, 3.3 mA at tt} 440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 620 0 0 {name=Rsense2
w=2u
l=68.6u
b=0
body=vss
model=rsil
spiceprefix=X}
C {lab_pin.sym} 800.0 590.0 0 0 {name=l39 lab=nr1}
C {lab_pin.sym} 800.0 650.0 0 0 {name=l40 lab=nr2}
T {second segment of R_s} 840 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 620 0 0 {name=Rsense3
w=2u
l=68.6u
b=0
body=vss
model=rsil
spiceprefix=X}
C {lab_pin.sym} 1200.0 590.0 0 0 {name=l41 lab=nr2}
C {lab_pin.sym} 1200.0 650.0 0 0 {name=l42 lab=nr3}
T {third segment of R_s} 1240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 880 0 0 {name=Rsense4
w=2u
l=68.6u
b=0
body=vss
model=rsil
spiceprefix=X}
C {lab_pin.sym} 0.0 850.0 0 0 {name=l43 lab=nr3}
C {lab_pin.sym} 0.0 910.0 0 0 {name=l44 lab=vss}
T {fourth segment of R_s} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 880 0 0 {name=Csense
w=36u
l=36u
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 400.0 850.0 0 0 {name=l45 lab=vsense}
C {lab_pin.sym} 400.0 910.0 0 0 {name=l46 lab=vss}
T {about 2 pF against comparator kickback} 440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 880 0 0 {name=Mpdvb
w=2u
l=0.13u
ng=1
as=6.8e-13
ad=6.8e-13
ps=4.68e-06
pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820.0 850.0 0 0 {name=l47 lab=vb}
C {lab_pin.sym} 780.0 880.0 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 820.0 910.0 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 820.0 880.0 0 0 {name=l50 lab=vss}
T {pulls vb and the pair's bases to vss} 840 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=Mpdcas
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
C {lab_pin.sym} 1220.0 850.0 0 0 {name=l51 lab=ncas}
C {lab_pin.sym} 1180.0 880.0 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 1220.0 910.0 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1220.0 880.0 0 0 {name=l54 lab=vss}
T {keeps the cascode gate defined} 1240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1140 0 0 {name=Cwire_idac
C=50f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 0.0 1110.0 0 0 {name=l55 lab=idac}
C {lab_pin.sym} 0.0 1170.0 0 0 {name=l56 lab=vss}
T {estimated wire load, gate line across the mirror} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1140 0 0 {name=Cwire_vb
C=50f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 400.0 1110.0 0 0 {name=l57 lab=vb}
C {lab_pin.sym} 400.0 1170.0 0 0 {name=l58 lab=vss}
T {estimated wire load, runs to the core} 440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1140 0 0 {name=Cwire_nsense
C=20f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 800.0 1110.0 0 0 {name=l59 lab=nsense}
C {lab_pin.sym} 800.0 1170.0 0 0 {name=l60 lab=vss}
T {estimated wire load} 840 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1140 0 0 {name=Cwire_ncas
C=10f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 1200.0 1110.0 0 0 {name=l61 lab=ncas}
C {lab_pin.sym} 1200.0 1170.0 0 0 {name=l62 lab=vss}
T {estimated wire load} 1240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=Cwire_vsense
C=30f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 0.0 1370.0 0 0 {name=l63 lab=vsense}
C {lab_pin.sym} 0.0 1430.0 0 0 {name=l64 lab=vss}
T {estimated wire load, runs to the comparator} 40 1440 0 0 0.2 0.2 {}
