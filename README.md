# pipcal-lna

pipcal-lna is a differential low-noise amplifier for the 24.25-29.5 GHz 5G NR FR2 receive path of a phased-array receiver on IHP SG13G2, with two modes.

- In LNA mode, the communications mode, a capacitively cross-coupled common-base pair of npn13G2 devices takes the on-chip balun's secondary at its emitters and drives a shunt-peaked load, which the mixer input loads directly. A 5-bit current DAC biases the pair through a degenerated replica mirror. After reset a successive-approximation search trims the DAC until a copy of the replica current develops the 0.4 V reference across an rsil resistor, so the noise figure holds over process, supply and temperature.
- In radar mode, where the transmitters leak strong signals into the receiver, the amplifier is powered down and the balun secondary reaches the mixer input through NMOS switches, with a switched termination holding the input match. The mixer then sees about -6 dB of gain at 27 GHz and an IIP3 above +10 dBm.

```
              balun (bench model)             lna_core
 50 ohm  ┌──────────────────┐  rf_inp   ┌───────────────────────────┐ rf_outp   load coil
 port ───┤ primary  second. ├───────────┤ Q1 (8 x npn13G2 Nx=2)      ├──R_L── lp ──L──┐
         │        centre tap├── rf_ct ──┤ R_ct || C_ct, Cc crossed   │                 vload ── R_drop ── vhead ── header ── vdda
         │                  ├───────────┤ Q2 (8 x npn13G2 Nx=2)      ├──R_L── ln ──L──┘
         └──────────────────┘  rf_inn   │ replica (8 x Nx=1) on vb   │ rf_outn   to the mixer
                                        └─────────────▲─────────────┘
                                                      │ I_core / 4
 vref ──► vi_ref ── I_ref ──► bias_dac ── I_dac ──► bias_mirror ──► vsense, rsil R_s
                               ▲ code, half                          │ I_core / 8
                               │                                     ▼
                            cal_sar ◄──────── cmp ─────────── cal_comparator ◄── vref
           pd OR bypass ──► cal_sar, vi_ref, bias_mirror (bias off)

 bypass_switch, closed on bypass AND NOT pd
 rf_inp ──┬── MSP (4 um) ── 0.5 pF ── rf_outp
         RTP
          MT (30 um)
         RTN
 rf_inn ──┴── MSN (4 um) ── 0.5 pF ── rf_outn
 vdda ── MH header (off in radar mode) ── vhead
 vdda ── 4.6 kOhm ── vload ── 32 kOhm ── MHOLD (on in radar mode) ── vss
```

The pair's emitters take the balun secondary (`rf_inp`, `rf_inn`) and its centre tap returns through R_ct to vss. Each base is driven from the opposite emitter through four cap_cmim pieces of 136 fF (545 fF in all), each under the two devices that it drives,, which boosts the effective transconductance by 2 Cc/(Cc + C_pi) and lowers the noise that the fixed input match would otherwise impose. The collectors drive 5 ohm rppd resistors in series with 0.35 nH coils, which meet at the decoupled `vload` node. A shared R_drop from `vload` to `vhead` sets the collector-emitter voltage, and `vhead` is fed from `vdda` by the header in `bypass_switch`.

The calibrated core current is 8 vref / R_s, where R_s is the 918 ohm rsil resistor in `bias_mirror`, so 3.5 mA at tt. Two 57 fF cap_cmim pieces across the emitters, one at each end of the core, and the balun (0.34 nH primary, 0.155 nH secondary, k 0.8) set the input match. The low primary raises the impedance level at the emitters, which lowers the cost of the wiring's resistance, and the match then needs a balun coupling of at least 0.78: S11 at ff_cold loses about 0.28 dB for each 0.01 below 0.8. The search takes 59 cycles of the 0.5 MHz clock, two of them in the reset synchroniser.

The leaf `bypass_switch` sits beside the core. Kit gates feed `pd` OR `bypass` to the existing asynchronous bias-off path and to the search logic's `pd` input, and close the switches on `bypass` AND NOT `pd`. The leaf holds:

- a 4 um series sg13_lv NMOS and a 0.5 pF blocking cap_cmim from each emitter to its collector, because the emitters sit near 0 V and the collectors near 1.3 V
- a termination across the emitters of two short rppd with a 30 um NMOS at the virtual ground between them
- 20 kOhm gate resistors from a divider at 0.9 of `vdd_logic`, and a clamp on each gate that holds it at vss in LNA mode only
- a 350 um thin-oxide PMOS header between `vdda` and R_drop, whose gate sits at 0.23 `vdda` in LNA mode and at `vdda` in radar mode
- a divider that holds `vload` at 0.87 of `vdda` in radar mode, so that the mixer input keeps its level and VCE stays under 1.5 V

In LNA mode the switches are open, and their capacitance at the emitters and collectors is counted in C_in and in the coils.

## Results

The core (`lna_core`) is drawn, and every row of `signoff/pipcal_lna.toml` simulates its extracted netlist. signoff's extraction (Magic) is capacitance only, so the `wired` bench carries the resistance of the pair's six RF nets: `make layout` reduces each net from the GDS with KLayout's resistance extractor to a mesh between its ports (layout/wires.py), and the bench puts the meshes into the extracted core and runs the noise, ac and S-parameter analyses again. The other leaves, `bypass_switch` among them, are simulated from their schematics with estimated wire loads, and signoff's status words say "on the schematic" for that reason. The extracted figures come from `signoff run` in `.ci/run` on a clean clone with an empty HOME on 2026-12-23 (commit ebd312e). The worst is taken over tt, ss_cold, ss_hot, ff_cold and ff_hot_high_wcs (ff, 1.65 V, 85 C, wcs passives), and for the mismatch rows over their 10 fixed-seed samples. The schematic column is from `signoff sim signoff/pipcal_lna.toml ac noise sparam cm_kick --schematic` on the same sources, with the core's schematic carrying no wire loads.

LNA mode:

| row | limit | bench | tt, extracted | worst, extracted | worst, schematic |
|---|---|---|---|---|---|
| gain | >= 10 dB | ac | 14.41 dB | 11.49 dB (ss_hot) | 14.51 dB (ss_hot) |
| nf | <= 5 dB | noise | 3.43 dB | 4.57 dB (ss_hot) | 4.64 dB (ss_hot) |
| nf_typical (stretch) | <= 4 dB at tt | noise | 3.43 dB | | |
| s11 | <= -7 dB | sparam | -10.63 dB | -7.62 dB (ff_cold) | -7.22 dB (ff_cold) |
| s11_typical (stretch) | <= -10 dB at tt | sparam | -10.63 dB | | |
| mu | > 1 | sparam | 1.079 | 1.056 (ff_hot_high_wcs) | 1.099 |
| mu_prime | > 1 | sparam | 1.131 | 1.122 (ff_hot_high_wcs) | 1.120 |
| vce | <= 1.5 V | ac | 1.165 V | 1.379 V (ff_hot_high_wcs) | 1.379 V |
| nf_wired (own row) | <= 5 dB | wired | 3.59 dB | 4.88 dB (ss_hot) | |
| gain_wired (own row) | >= 10 dB | wired | 14.27 dB | 11.24 dB (ss_hot) | |
| s11_wired (own row) | <= -7 dB | wired | -10.45 dB | -7.60 dB (ff_cold) | |
| cal_error | <= 6 % | top | 0.49 % (code 12) | 2.03 % (ff_hot_high_wcs) | |
| cal_mismatch | <= 6 % | top | | 2.66 % (tt process, 1.35 V, -40 C, sample 4) | |
| cal_mismatch_hot (own row) | <= 6 % | top | | 3.98 % (ff_hot_high_wcs, sample 6) | |
| cal_cycles | <= 64 | top | 59 | 59 | |
| function_typical, function | >= 10 dB | top | 17.65 dB | 14.43 dB (ss_hot) | |
| power | <= 8 mW at tt | top | 7.49 mW | | |
| power_down | <= 1 uA | pd | 2.4e-8 uA | 1.2e-6 uA (ff_hot_high_wcs) | |
| vi_stability | >= 60 deg | vi_loop | 79.8 deg | 77.4 deg (ff_cold) | |
| pd_pulse (own row) | <= 6 % | top_pd | 0.49 % | 2.03 % (ff_hot_high_wcs) | |
| cm_stability (own row) | <= 5 % | cm_kick | 1.03 % | 2.65 % (ss_hot) | 2.86 % (ss_hot) |
| iip3 (model) | >= -10 dBm | model | -13.02 dBm | -18.53 dBm (ff_cold), missed | |
| iip3_transistor (own row) | >= -10 dBm | lna_tone | -12.99 dBm | -18.55 dBm (ff_cold), missed | |
| model_gain (model) | <= 1 dB | model | 0.0003 dB | 0.0005 dB (ff_hot_high_wcs) | |
| model_band_gain (model, own row) | <= 1 dB | model | 0.069 dB | 0.088 dB (ss_hot) | |
| model_im3 (model, own row) | <= 1 dB | model | 0.101 dB | 0.242 dB (ss_hot) | |
| mixer_bias (own row) | >= 1.0 V | model | 1.31 V | 1.12 V (ss_cold) | |
| pd_restart (own row) | <= 6 % | pd_cycle | 0.49 % | 2.03 % (ff_hot_high_wcs) | |
| pd_held_code (own row) | 0 codes | pd_cycle | 0 | 0 | |
| pd_wake (own row) | <= 2 us | pd_cycle | 0.38 us | 0.48 us (ss_hot) | |
| logic_bench, logic_reset (RTL) | 0 | logic | 0, 0 | | |
| flow_routing, flow_setup, flow_hold (flow) | 0, >= 0 ns, >= 0 ns | flow | 0, 1599.1 ns, 0.097 ns | | |
| core_nf (`signoff/lna_core.toml`) | <= 5 dB | core_noise | 3.47 dB | 4.57 dB (ss_hot) | |

The wired rows hold the wire resistance from the GDS: the kit's high-resistance values at wcs corners, its low ones at bcs corners and typical values elsewhere, with aluminium's temperature coefficient on the metals. The leads lumped a side for equal device currents, as `make all` printed them in the same run:

| leads, a side | budget at high values, 85 C | typical, 27 C | high, 27 C | low, 27 C | high, 85 C |
|---|---|---|---|---|---|
| emitter (pin to the device emitters) | 0.4 ohm | 0.157 ohm | 0.250 ohm | 0.109 ohm | 0.300 ohm |
| base loop (pin to the Cc top plates, Cc bottom plates to the bases) | 0.7 ohm | 0.433 ohm | 0.610 ohm | 0.343 ohm | 0.717 ohm |
| collector (device collectors to the load resistor) | 0.3 ohm | 0.073 ohm | 0.090 ohm | 0.057 ohm | 0.111 ohm |

The base loop is 2 % over its budget at the high values and 85 C, which costs about 0.001 dB (doc/failures.rst). C_in's leads have no line in the budget, and they are the largest wire cost left: in scratch runs with the first Cc of the redrawn core they made 0.20 dB of the 0.30 dB between nf and nf_wired at ss_hot.

Radar mode, every row the project's own:

| row | limit | bench | tt, extracted | worst, extracted |
|---|---|---|---|---|
| bypass_gain | >= -10 dB | bypass | -7.79 dB | -8.68 dB (ss_hot) |
| bypass_s11 | <= -7 dB | bypass_sparam | -10.89 dB | -9.70 dB (ff_cold) |
| bypass_iip3 | >= +10 dBm | bypass_tone | 13.09 dBm | 11.23 dBm (ff_cold) |
| bypass_stress | <= 1.32 V | bypass_tone | 1.156 V | 1.256 V (ff_hot_high_wcs) |
| bypass_vce | <= 1.5 V | bypass | 1.302 V | 1.437 V (ff_hot_high_wcs) |
| bypass_output_step | <= 0.1 V | bypass | 0.004 V | 0.059 V (ff_hot_high_wcs) |
| bypass_current | <= 1 uA | bypass | 6.1e-4 uA | 6.0e-3 uA (ff_hot_high_wcs) |
| bypass_supply | <= 1 mA | bypass | 0.042 mA | 0.103 mA (ff_hot_high_wcs) |
| bypass_restart | <= 6 % | bypass_cycle | 0.49 % | 2.03 % (ff_hot_high_wcs) |
| bypass_held_code | 0 codes | bypass_cycle | 0 | 0 |
| bypass_wake | <= 2 us | bypass_cycle | 0.38 us | 0.48 us (ss_hot) |

The model rows come from the Verilog-A model, whose parameters the `model` bench takes from extracted-core runs at the same corner (doc/model.rst). Both IIP3 rows take two tones at 26.5 and 27.5 GHz with the mixer load, read at -45 dBm a tone, where the products rise 2.76 to 3.00 dB per dB up to -40 dBm at every corner. Their figures are from `signoff sim signoff/pipcal_lna.toml lna_tone model` at the five corners on the sources of commit 5b8063e; neither that commit nor d07ef73 changed a circuit. The logic rows come from the Icarus testbench of `cal_sar` and the flow rows from the kit's stock OpenROAD flow, each judged once. The datasheet, doc/datasheet.rst, gives every row with its source and the figures that no row holds (calibration time, DAC step, wake-up time, model records, the input ceilings of both modes).

`signoff run signoff/lna_core.toml` ends in SIGNOFF PASS: zero errors in the kit's DRC deck, an LVS match, core_nf met at every corner, and both planted faults caught. The core is 13386 um2, and `layout/spacing.py` finds no marker of the wide-line spacing rules in it (Use). `signoff run signoff/pipcal_lna.toml` ends in SIGNOFF OPEN: iip3 and iip3_transistor are missed at four corners of five and stand on the pending list, and every other row is met. `.ci/run` on a clean clone with an empty HOME at commit 7de49ed, which moved the dummy straps of the core, met 43 of 45 rows in 1130 s of wall time, and each figure in the tables above, at tt and at the worst corner, equals its figure from that run (extracted core and model). The whole of `.ci/run` took 486 s of wall time on the 8-core machine (commit ebd312e), and 515 s at commit b2e3941, which changed only documents, a layout parameter's name and a check of `.ci/run`, and gave the same figures. One `top` run at tt took 52 s of CPU and 8653 time steps in the run at 7de49ed, and `layout/wires.py` about 37 s per layout build.

The margins in LNA mode are now 0.43 dB of NF at ss_hot without the wires and 0.12 dB with them, and 0.62 dB of S11 at ff_cold. They come from a balanced search with the wire budget in place (design review W3, doc/failures.rst): 6 % more core current, the balun's lower primary and tighter coupling, 545 fF of Cc and the 30 um termination switch, which keeps the radar-mode IIP3 above its row with the step-down. The calibrated current follows 1/R(rsil), from 2.56 mA at ss_hot to 5.05 mA at ff_cold, and with the temperature gm spreads about 3:1 over the corners. In radar mode the thinnest margins are IIP3 (1.23 dB at ff_cold) and gate stress (64 mV at ff_hot_high_wcs). Both stretch goals at tt are met.

Seven faults are planted, and CI caught all seven in the same run:

| fault | slip | caught by |
|---|---|---|
| cc_own_emitter | every Cc piece drawn in the core's schematic to its own side's emitter | lvs of `signoff/lna_core.toml`, because the drawn core keeps the crossing |
| replica_emitter_open | the Metal3 strap of the replica emitters drawn from the inner column only | lvs of `signoff/lna_core.toml` |
| emitter_feed_cut | one TopVia1 cut under the pin where the array between each emitter bus and its TopMetal1 feed belongs | the nf_wired row (5.56 dB at ss_hot, above 5 dB at ff_hot_high_wcs too); DRC, LVS and the capacitance-only rows pass with it |
| sense_uncascoded | the sense output of `bias_mirror` without its cascode | the cal_error row (13.0 % at ss_cold) |
| rdrop_long | R_drop drawn five squares long (225 ohm) in the core's schematic and layout alike | the mixer_bias row on the model's output bias (0.51 V at ss_cold) |
| done_early | `done` raised with the LSB decision, a cycle early | the logic_bench row (17532 failed checks) |
| termination_phase | the gate of the bypass termination switch drawn to `on_n`, so the termination is closed in LNA mode | the nf row (8.04 dB at ff_hot_high_wcs, and above 5 dB at every corner) |

The layout of the core is in doc/lna_core.png. Q1 fills the upper row and Q2 the lower one, and the lower half is the upper half turned about the origin. Each row's collectors rise on Metal1 alone to their own load resistor outside the row. The bases face the channel between the rows, where each Cc piece sits under the two devices that it drives and takes their bases on via arrays of every level. The emitter bus runs over each row on Metal2 to TopMetal1, with its pin at the middle, and TopMetal1 strips through the gaps of the near pieces carry it to the top plates of the far ones. The two C_in pieces sit at the row ends. Two replica devices and a dummy close each end of both rows, so the pair and the replica share their centroid at the origin.

## Pins

| pin | direction | level | use |
|---|---|---|---|
| rf_inp, rf_inn | in | RF | balun secondary, pair emitters |
| rf_ct | in | RF | balun centre tap, degeneration return |
| rf_outp, rf_outn | out | RF | to the mixer input |
| vdda | supply | 1.5 V (1.35-1.65) | core and bias |
| vdd_logic | supply | 1.2 V (1.08-1.32) | comparator and logic |
| vss | ground | 0 | common |
| clk | in | logic | 0.5 MHz clock |
| vref | in | 0.4 V | reference, 1 kOhm source impedance |
| rst_n | in | logic | low resets; the search starts when it is high |
| pd | in | logic | high zeroes the bias at once; a pulse during the search restarts it |
| bypass | in | logic | high selects radar mode |

`vdda` must be settled before the first strobe, which comes about 25 us after `rst_n` rises at 0.5 MHz, because the reset release passes two synchroniser flops first. A `pd` pulse of any length during the search restarts it when `pd` falls, and a `pd` after `done` keeps the code.

The two mode pins act through kit gates and need no clock edge. `pd` wins over `bypass`:

| pd | bypass | mode | bias | bypass switches and termination | vload | search |
|---|---|---|---|---|---|---|
| 0 | 0 | LNA | calibrated code | open | from R_drop, header on | runs after reset, then holds the code |
| 0 | 1 | radar | zero | closed | held at 0.87 vdda, header off | restarts when bypass falls if it rose during the search, otherwise holds the code |
| 1 | x | power-down | zero | open | at vdda, header on | restarts when pd falls if it rose during the search, otherwise holds the code |

In power-down the pair's collector-emitter voltage equals `vdda`, 1.65 V at ff_cold in the `pd` bench, with the bases held at vss, so BVCES applies; the 1.5 V rows are taken in LNA and radar mode.

The core current returns within 1 % of its calibrated value within 0.48 us of the fall of `bypass`. In radar mode the closed switches' gate-to-channel voltage reaches 1.32 V at about +4.5 dBm of input at the fast corners. In LNA mode the open switches' drains follow the collectors and reach -0.45 V at about -8.5 dBm (ff_cold). That level counts the open switches only: under signal the pair's peak collector-emitter voltage passes 1.5 V at lower input levels at the fast corners, and the `vce` row is taken at the operating point, without signal (doc/datasheet.rst).

## Use

The main job builds everything and runs the top bench at typical, which prints the calibrated code (`cal_code`), `cal_error_pct` and `gain_tran_db`:

    make main

The tests build everything, run the Tcl tests of the measurement scripts and then `signoff run` on the whole configuration:

    make test

`make review` runs the operating-point ratio and settling benches of the design review at typical. `make layout` draws the core into build/gds/lna_core.gds, checks its wide-line spacing and reduces the resistance of its six RF nets to meshes in build/wires, `make picture` renders doc/lna_core.png, and `make crossings` runs the shortest benches at the corner crossings recorded in doc/crossings.rst.

Further targets run outside CI, and their results are recorded in the documents named:

| target | what it runs | recorded in |
|---|---|---|
| `make ceiling` | the radar-mode stress tone and the LNA-mode tone on the open switches, stepped in level at five corners | doc/datasheet.rst |
| `make model_records` | the model bench at five corners, then gain and NF over 20-35 GHz against the transistors, and IIP3 and a P1dB sweep over the band from the model | doc/model.rst |
| `make plots` | plot decks and the wired bench at five corners and the top bench at tt, then gnuplot (installs Debian's gnuplot-nox when it is missing) | doc/datasheet.rst |
| `make vref_step` | the top bench at tt with vref and with temperature stepped across one LSB | doc/design_review.rst (R3) |
| `make tone_gain` | the top bench's tone gain against the AC gain at 27 GHz | doc/design_review.rst (R8) |
| `make logic`, `make flow` | the Icarus testbench and the OpenROAD flow of `cal_sar` by themselves | doc/cal_sar.rst |
| `make flow_picture` | the flow, then doc/cal_sar_routed.png | |

`.ci/run` installs the Debian packages that it uses (tcl, tcllib, make, patch, time) and calls `make test` with an empty HOME. The other tools come with the machine image: ngspice 45, OpenVAF, xschem, Icarus Verilog, Magic, netgen, Yosys (with read_slang built in), OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout and its Python module in `$PYTHON_EXE`, the IHP SG13G2 PDK in `$PDK_ROOT`, and `signoff`.

`signoff` is a required tool. `make test` runs it on both configurations, `signoff/lna_core.toml` (the drawn core: DRC, LVS and core_nf) and `signoff/pipcal_lna.toml` (every row at tt, ss_cold, ss_hot, ff_cold and ff_hot_high_wcs, and fixed-seed mismatch sets), and fails if either ends in FAIL or ERROR. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all on the pending list.

The kit's DRC deck, as `signoff` runs it, did not report M1.e where two 0.7 um Metal1 lines stood 0.2 um apart along 1.555 um (M1.e asks 0.22 um), neither at the four such gaps of an earlier drawing of the core nor for one such pair of lines alone. The deck measures its wide-line rules (M1.e and M1.f, and Mn.e and Mn.f of Metal2 to Metal5) against a copy of the wide lines, whose coincident edges shield the gap; KLayout's separation check finds those gaps once shielding is off. `layout/spacing.py` runs the same rules unshielded, with the deck's rule values, and `make layout` fails on any marker. `tests/spacing.test` holds it to line pairs on both sides of each limit.

## Layout of the repository

| folder | content |
|---|---|
| cells | the six leaves, drawn in xschem |
| layout | the Magic script of the core, the KLayout helpers that write its kit cells and picture, its wide-line spacing check, and the wire resistance extraction of its RF nets |
| crossings | the configuration of the corner crossings |
| spice | load coil, `lna_analog` and `pipcal_lna` |
| model | the Verilog-A model of the amplifier |
| rtl | `cal_sar`, the search logic |
| flow | the OpenROAD flow of `cal_sar`: configuration, constraints and the bench script |
| benches | ngspice decks, the model bench and its decks, the logic testbench, the shared balun and mixer models, the tone generator, the d_cosim wrapper and the wired bench |
| scripts | noise figure, S-parameter and model-fitting procedures |
| tests | Tcl tests of the scripts, their cases and the planted faults |
| signoff | both configurations, the copies of the locked limits, and the pending list |
| plots | the plot configuration and the gnuplot script of the datasheet plots |
| doc | datasheet, model, search logic, design review findings, design failures, crossing results and the pictures |

The schematics are the sources. Each device carries its size reason as text beside it, and every MOS its junction areas and perimeters (0.34 um ends, 0.38 um between fingers).

## Open items

CI prints `signoff/pending`, which holds two rows:

- iip3 (the specification's, on the model) and iip3_transistor (own, on the extracted core) miss -10 dBm: -18.5 dBm at ff_cold, -13.6 dBm at ff_hot_high_wcs, -13.0 dBm at tt and -10.4 dBm at ss_cold, with -7.9 dBm at ss_hot. The products come from the mixer's undegenerated input pair, whose nonlinear base charge flows into the load, and the figure falls as the gain rises. Three recorded attempts (a lower load Q, collector-to-base feedback and both with a retuned load) could not meet it without losing the gain row at ss_hot, because the gain spreads 6.2 dB at 27 GHz between ss_hot and ff_cold with gm (doc/failures.rst). Degeneration in the mixer's input pair, or a buffer ahead of it, would remove the cause.

Every other row of both configurations is met, the wired rows included.

- At the crossing ss_cold_bcs the radar-mode output step is 0.093 V against 0.1 V (`make crossings`, doc/crossings.rst), the thinnest margin of the review runs.
- The match needs a balun coupling of at least 0.78, which the on-chip balun must be drawn to.
- C_in's two pieces sit at the row ends, and their leads cost about 0.2 dB of NF at ss_hot. Moving C_in to the pins is the open layout improvement.
