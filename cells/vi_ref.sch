v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vi_ref: placed by tools/xschem_place.tcl from cells/vi_ref.cell} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 60 0 0 {name=p4 lab=pd}
C {iopin.sym} -400 80 0 0 {name=p5 lab=pd_n}
C {iopin.sym} -400 100 0 0 {name=p6 lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Mbias
w=4u
l=2u
ng=2
as=1.06e-12
ad=1.06e-12
ps=7.06e-06
pd=7.06e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20.0 130.0 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} -20.0 100.0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20.0 70.0 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20.0 100.0 0 0 {name=l4 lab=vdda}
T {bias diode, 10 uA} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=Rbias
w=0.5u
l=170u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 400.0 70.0 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} 400.0 130.0 0 0 {name=l6 lab=nswitch}
T {about 88 kOhm sets the tail} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=Mtailsw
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
C {lab_pin.sym} 820.0 70.0 0 0 {name=l7 lab=nswitch}
C {lab_pin.sym} 780.0 100.0 0 0 {name=l8 lab=pd_n}
C {lab_pin.sym} 820.0 130.0 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 820.0 100.0 0 0 {name=l10 lab=vss}
T {opens the tail bias in power-down} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=Mtail
w=4u
l=2u
ng=2
as=1.06e-12
ad=1.06e-12
ps=7.06e-06
pd=7.06e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220.0 130.0 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1180.0 100.0 0 0 {name=l12 lab=nbias}
C {lab_pin.sym} 1220.0 70.0 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 1220.0 100.0 0 0 {name=l14 lab=vdda}
T {tail 1:1 with the bias diode} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=Min
w=32u
l=2u
ng=2
as=8.48e-12
ad=8.48e-12
ps=4.906e-05
pd=4.906e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20.0 390.0 0 0 {name=l15 lab=nmir}
C {lab_pin.sym} -20.0 360.0 0 0 {name=l16 lab=vref}
C {lab_pin.sym} 20.0 330.0 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 20.0 360.0 0 0 {name=l18 lab=vdda}
T {weak inversion for gm, body effect lifts the tail above the follower gate} 40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 360 0 0 {name=Mfb
w=32u
l=2u
ng=2
as=8.48e-12
ad=8.48e-12
ps=4.906e-05
pd=4.906e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 420.0 390.0 0 0 {name=l19 lab=vgate}
C {lab_pin.sym} 380.0 360.0 0 0 {name=l20 lab=fb}
C {lab_pin.sym} 420.0 330.0 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 420.0 360.0 0 0 {name=l22 lab=vdda}
T {matched to Min} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=Mmir
w=2u
l=8u
ng=1
as=6.8e-13
ad=6.8e-13
ps=4.68e-06
pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820.0 330.0 0 0 {name=l23 lab=nmir}
C {lab_pin.sym} 780.0 360.0 0 0 {name=l24 lab=nmir}
C {lab_pin.sym} 820.0 390.0 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 820.0 360.0 0 0 {name=l26 lab=vss}
T {long load for gain} 840 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=Mload
w=2u
l=8u
ng=1
as=6.8e-13
ad=6.8e-13
ps=4.68e-06
pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220.0 330.0 0 0 {name=l27 lab=vgate}
C {lab_pin.sym} 1180.0 360.0 0 0 {name=l28 lab=nmir}
C {lab_pin.sym} 1220.0 390.0 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1220.0 360.0 0 0 {name=l30 lab=vss}
T {matched to Mmir} 1240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 620 0 0 {name=Ccomp
w=36u
l=36u
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 0.0 590.0 0 0 {name=l31 lab=vgate}
C {lab_pin.sym} 0.0 650.0 0 0 {name=l32 lab=vss}
T {dominant pole, about 2 pF} 40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 620 0 0 {name=Mfollow
w=80u
l=0.5u
ng=8
as=1.67e-11
ad=1.67e-11
ps=9.334e-05
pd=9.334e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420.0 590.0 0 0 {name=l33 lab=ndiode}
C {lab_pin.sym} 380.0 620.0 0 0 {name=l34 lab=vgate}
C {lab_pin.sym} 420.0 650.0 0 0 {name=l35 lab=fb}
C {lab_pin.sym} 420.0 620.0 0 0 {name=l36 lab=vss}
T {wide for a low VGS} 440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 620 0 0 {name=Rref
w=1u
l=70u
b=0
body=vss
model=rppd
spiceprefix=X}
C {lab_pin.sym} 800.0 590.0 0 0 {name=l37 lab=fb}
C {lab_pin.sym} 800.0 650.0 0 0 {name=l38 lab=vss}
T {18.2 kOhm, I_ref = vref / R_ref, scaled with R_s} 840 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 620 0 0 {name=Mpd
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
C {lab_pin.sym} 1220.0 590.0 0 0 {name=l39 lab=vgate}
C {lab_pin.sym} 1180.0 620.0 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 1220.0 650.0 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1220.0 620.0 0 0 {name=l42 lab=vss}
T {pulls the follower gate down in power-down} 1240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=Mdiode
w=64u
l=8u
ng=8
as=1.336e-11
ad=1.336e-11
ps=7.534e-05
pd=7.534e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20.0 910.0 0 0 {name=l43 lab=ndiode}
C {lab_pin.sym} -20.0 880.0 0 0 {name=l44 lab=ndiode}
C {lab_pin.sym} 20.0 850.0 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 20.0 880.0 0 0 {name=l46 lab=vdda}
T {long for a 1:1 copy, wide to leave the follower its VDS} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=Mout
w=64u
l=8u
ng=8
as=1.336e-11
ad=1.336e-11
ps=7.534e-05
pd=7.534e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 420.0 910.0 0 0 {name=l47 lab=iref}
C {lab_pin.sym} 380.0 880.0 0 0 {name=l48 lab=ndiode}
C {lab_pin.sym} 420.0 850.0 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 420.0 880.0 0 0 {name=l50 lab=vdda}
T {sources I_ref into the DAC diode} 440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 880 0 0 {name=Cwire_vgate
C=10f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 800.0 850.0 0 0 {name=l51 lab=vgate}
C {lab_pin.sym} 800.0 910.0 0 0 {name=l52 lab=vss}
T {estimated wire load} 840 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 880 0 0 {name=Cwire_fb
C=10f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 1200.0 850.0 0 0 {name=l53 lab=fb}
C {lab_pin.sym} 1200.0 910.0 0 0 {name=l54 lab=vss}
T {estimated wire load} 1240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1140 0 0 {name=Cwire_ndiode
C=10f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 0.0 1110.0 0 0 {name=l55 lab=ndiode}
C {lab_pin.sym} 0.0 1170.0 0 0 {name=l56 lab=vss}
T {estimated wire load} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1140 0 0 {name=Cwire_iref
C=20f
model=cparasitic
spiceprefix=X}
C {lab_pin.sym} 400.0 1110.0 0 0 {name=l57 lab=iref}
C {lab_pin.sym} 400.0 1170.0 0 0 {name=l58 lab=vss}
T {estimated wire load, runs to the DAC} 440 1180 0 0 0.2 0.2 {}
