vi_loop: V-to-I reference loop with the DAC, mirror and core behind it

* SUPPLIES AND INPUTS
vdda vdda 0 {vdd}
vlogic vlogic 0 {vdd_logic}
vref_source vref_drive 0 dc 0.4 ac 1
rref_source vref_drive vref 1k
rpd 0 pd 1k
rpd_n vlogic pd_n 1k

* CODE 10000, HALF UNIT OFF
rb4 vlogic b4 1k
rb3 0 b3 1k
rb2 0 b2 1k
rb1 0 b1 1k
rb0 0 b0 1k
rhalf 0 half 1k

* BIAS CHAIN
xref vdda 0 vref pd pd_n iref_out vi_ref
viref iref_out iref 0
xdac 0 iref idac b0 b1 b2 b3 b4 half bias_dac
xmirror vdda 0 idac vb vsense pd bias_mirror

* CORE AND ITS DC RETURNS
xcore vdda 0 vb rf_inp rf_inn rf_ct rf_outp rf_outn lp ln vload lna_core
xcoilp lp vload 0 load_coil
xcoiln ln vload 0 load_coil
xbalun port 0 rf_inp rf_inn rf_ct balun
rport port 0 50
xmixer rf_outp rf_outn 0 mixer_load

.include benches/bench_models.spice

.control
save v(vref) v(xref.fb) i(viref) @n.xref.xrref.nr1[ibody]
op
* The ideal current is vref over R_ref, with R_ref read from the cell's own
* resistor at its operating point.
let rref = v(xref.fb) / abs(@n.xref.xrref.nr1[ibody])
let iref_ideal = v(vref) / rref
let iref_error_pct = 100 * (i(viref) / iref_ideal - 1)
print iref_error_pct

* Loop gain from the closed-loop follower response. vref and the feedback
* enter the same differential pair, so H = fb/vref = T/(1 + T) and T = H/(1 - H).
ac dec 40 1k 10g
let closed = v(xref.fb) / v(vref)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
if unity_hz > 0
  meas ac phase_at_unity find loop_phase at=unity_hz
  let phase_margin_deg = 180 + phase_at_unity
  print unity_hz phase_margin_deg
end
.endc
.end
