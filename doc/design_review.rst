Design review findings
======================

The plan was reviewed before any design work, and a second reading of the plan added case C1. Each finding below gives the failing case, its severity, what was done and the test or run that covers it. Figures are from schematic runs at the typical corner on 2026-12-22: the row figures from the ``signoff run`` of ``.ci/run`` on a clean clone, and the review benches from ``signoff sim signoff/pipcal_lna.toml BENCH --corner tt``. Where a figure comes from a run made before the balun correction in doc/failures.rst, the row says so. A test that has not run yet is said to be so.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, and result
   * - R1
     - The first balun (Lp 0.35 nH, Ls 0.4 nH, k 0.7) leaves about 30 ohm of leakage reactance untuned, so S11 is -4 to -6 dB at tt.
     - blocking
     - Step-down balun (Lp 0.45 nH, Ls 0.17 nH, k 0.75) and a 170 fF cap_cmim C_in across ``rf_inp``-``rf_inn``. Nothing is added to the balun.
     - ``sparam`` bench on the extracted core (``.ci/run``): S11 -9.48 dB at tt, worst -7.29 dB at ff_cold, mu at least 1.083 and mu' at least 1.070. The balun is now 0.44 nH to 0.16 nH and C_in 145 fF (D1). The crossings gave -7.87 dB at worst on the schematic (doc/crossings.rst). The scripts are tested with ports in both orders.
   * - R2
     - The noise budget left out the load noise and r_e and took r_b too low. Estimates were 3.9-6.2 dB at tt.
     - blocking
     - 16 emitters a side, 3.0 mA, R_L of 5 ohm with the DC drop in a shared R_drop, port resistor at 290 K.
     - ``noise`` bench on the extracted core (``.ci/run``): 3.71 dB at tt and 4.83 dB at ss_hot. Shares of the output noise at 27 GHz at ss_hot, from a scratch run of the same deck on the schematic after the changes of D1: port 35 %, balun 21 %, collector shot noise 20 %, base resistance 9 %, load coils 5 %, R_L 4 %, mixer 1.5 %.
   * - R3
     - The search keeps the largest code with vsense <= vref, so the error is one-sided by up to 1 LSB.
     - blocking
     - The half unit is off during the search and switched in by ``done``.
     - ``top`` bench on the extracted core (``make vref_step``, outside CI): code 12 at every vref from 0.394 to 0.406 V, and across a temperature step the error stays within -1.41 % and +0.89 % while the code walks from 13 to 11 (see Runs). The ``logic`` bench holds the modelled DAC current within half a unit of the threshold at every half-unit step from 24 to 55.5 units.
   * - R4
     - The replica error was understated (area draw also scales r_e, doubled base drop, no balun DC resistance, kickback on vsense). The total came to 6.6-7.1 %.
     - blocking
     - Every replica resistor is scaled by the current ratio (2 R_b, 4 R_ct plus twice the half-winding resistance in rsil). vsense carries 2 pF, and vref an equal capacitor in the comparator.
     - ``op_ratio`` bench, both as emitter currents (``signoff sim`` and ``make crossings``, schematic): 1.0044 at tt, 1.0061 at ss_hot, 1.0011 at ff_cold, 0.9990 at 1.35 V and -40 C, and 1.0167 at ff, 85 C, 1.65 V with wcs passives. The replica is now eight single-emitter devices. The cal_mismatch row (2.77 % worst) and the project's cal_mismatch_hot row (2.72 % worst) run in CI.
   * - R5
     - The mirror gate was taken as tau = 1.9-2.5 us, so 10 cycles at 2 MHz would leave up to 1.1 LSB unsettled.
     - blocking
     - The clock is 0.5 MHz. The run shows the case does not occur, because the gate node is driven by the diode's own gm (about 2 mS against 3 pF) and settles in nanoseconds.
     - ``settle`` bench (code 01111 to 10000, ``make review``): vsense within 0.1 LSB 1.8 ns after the edge, error at the strobe 0 LSB at tt (LSB 10.4 mV). A scratch run at ss_cold gave 2.1 ns and 0 LSB.
   * - R6
     - The follower sinks I_ref and the DAC diode needs a sourced current, so the chain had no current path.
     - major
     - A 1:1 PMOS turnaround mirror in ``vi_ref``.
     - ``vi_loop`` bench loaded by the real DAC, mirror and core: I_ref error -0.06 %, phase margin 79.6 degrees at tt.
   * - R7
     - VCE reaches 1.51 V at 1.65 V and 85 C with wcs resistors.
     - major
     - R_drop (45 ohm) at ``vload`` carries both currents.
     - ``ac`` bench in CI: vce_max_v 1.20 V at tt and 1.40 V at ff, 85 C, 1.65 V with wcs passives, which is now a corner of the project's configuration (ff_hot_high_wcs).
   * - R8
     - A transient resolving the tone over the whole search needs about 2e7 steps.
     - major
     - The tone is a PWL of 25 points a period for 16 periods after ``done``, written by ``benches/tone.tcl``.
     - ``top`` bench at tt: 8486 steps and 15 s of CPU. ``make tone_gain`` on the extracted core at code 12: tone gain 17.43 dB against 17.40 dB from AC at 27 GHz, 0.03 dB apart (see Runs).
   * - R9
     - With the bias off, VCE equals ``vdda``.
     - minor
     - None needed. The bases are held at vss, so BVCES applies.
     - ``pd`` bench: core current 2.4e-8 uA and VCE 1.50 V in power-down at tt.
   * - R10
     - The boost is 2 Cc/(Cc + C_pi), and the plan counted 54 cycles for 55.
     - minor
     - The budgets use the exact form, and the search takes 57 cycles, 59 with the reset synchroniser of L1.
     - ``ac`` and ``noise`` benches; ``top`` bench: cal_cycles 57 at tt, and 59 after L1.
   * - C1
     - An uncascoded PMOS mirror cannot hold the replica and sense outputs to 0.5 %, because their drains sit about 0.65 V apart and the Early voltage at short L is under 10 V.
     - blocking
     - A PMOS cascode on the sense output only. Its gate comes from a diode hung from ``vb`` at the cascode's current density, fed by a tap of the DAC current that is returned to ``vb``.
     - Scratch operating points of ``bias_mirror``: sense error -6.3 % without and -0.07 % with the cascode at tt, -11.3 % and -0.45 % at 1.35 V and -40 C. The planted fault ``sense_uncascoded`` takes the cascode out, and the cal_error row catches it in CI. A run of the fault on the drawn schematics gave 7.88 % at tt and 12.57 % at ss_cold.

Runs
----

These runs were made on 2026-12-22 with ``signoff sim`` at the typical corner. The core is its extracted layout and the other leaves are their schematics.

R3, centring of the half unit (``make vref_step``, ``top`` bench)
   ``vref`` feeds both the V-to-I converter and the comparator, so the search compares R_ref with R_s and a step of ``vref`` cannot move the code. From 0.394 to 0.406 V in 1 mV steps the code stayed at 12, and the signed error (``cal_offset_pct``) moved from +0.02 % to -0.18 %.

   R_s (rsil) rises by about 0.32 %/K while R_ref (rppd) barely moves, so at a fixed code the signed error rises by about 0.32 %/K, and a temperature step walks the code across its LSB instead. From 18 to 36 C in 1 K steps:

   .. list-table::
      :header-rows: 1

      * - temperature
        - code
        - signed error
      * - 18-22 C
        - 13
        - -0.49 % to +0.84 %
      * - 23-30 C
        - 12
        - -1.38 % to +0.89 %
      * - 31-36 C
        - 11
        - -1.41 % to +0.17 %

   One code step is 2.55 % at code 12 and 2.62 % at code 11. Around each code change the error spans one LSB, and the centre of that span lies between -0.43 % and -0.10 %, so the half unit centres the error to within 0.17 LSB.

R8, tone gain against AC gain (``make tone_gain``)
   The ``top`` bench gave a tone gain (``gain_tran_db``) of 17.43 dB at code 12. The plot deck ``rf_sweep`` trims with the same DC search as the ``ac`` bench, which also landed on code 12, and gave 17.40 dB at 27 GHz. The two differ by 0.03 dB, so no code had to be forced.

Review of the landed circuit
----------------------------

The landed circuit was reviewed by reading its netlists and benches and by short runs of its own benches. The findings and what covers them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, and result
   * - D1
     - NF 4.97 dB at ss_hot and S11 -7.55 dB at ff_cold on the schematic, with both rows taken on the extracted core.
     - blocking for the layout
     - 10 % more core current, Ls 0.16 nH, Lp 0.44 nH, Cc 400 fF, centred between ss_hot and ff_cold. The aim of 4.6 dB and -8.5 dB was not reached. Three attempts are recorded in doc/failures.rst.
     - ``noise`` and ``sparam`` benches at every corner of the configuration (schematic, ``signoff sim`` on 2026-12-22): NF 4.78 dB at ss_hot, S11 -7.20 dB at ff_cold with estimated wire loads. On the extracted core, after C_in was brought to 145 fF for the drawn emitter wiring, CI gave NF 4.83 dB at ss_hot and S11 -7.29 dB at ff_cold, and core_nf 4.82 dB at ss_hot.
   * - D2
     - Nothing showed the stability of the common mode, in which the cross-coupled pair is a loop too.
     - major
     - A common-mode kick bench, ``cm_kick``, and the row ``cm_stability`` (at most 5 % left 2 ns after the kick).
     - ``cm_kick`` at every corner (schematic, ``signoff sim``): at most 1.60 % (ss_hot), and at most 1.70 % at the crossings (``make crossings``).
   * - D3
     - A ``pd`` pulse between two clock edges held code 16 in place of 12 (10.7 % at tt).
     - major
     - ``pd`` sets a flop directly, and a two-flop synchroniser restarts the search.
     - ``top_pd`` bench and the row ``pd_pulse`` at every corner: the same code as ``top`` at every corner and crossing, in 71 cycles (73 at tt after L1). With the old logic the bench held code 16 (10.7 %).
   * - D4
     - An unsynchronised ``pd`` edge at the FINISH edge could split the state and code flops and leave HOLD with ``done`` low.
     - minor
     - ``pd`` reaches the state machine only through the synchroniser, HOLD is entered at the edge that sets ``done`` and keeps it high, and FINISH also takes the first synchroniser flop.
     - A scratch Icarus sweep of 5780 ``pd`` pulses and edges over the whole search found no case with ``done`` low in HOLD (not committed). The ``logic`` bench now moves the ``pd`` edge in 25 ns steps from the period before the LSB strobe to the first period of HOLD, edges included, in 3210 runs, and finds no failure (RTL, ``signoff sim``).
   * - D5
     - The leaves were written by a schematic writer from device lists.
     - style
     - The five schematics are drawn in xschem and are the sources. The writer and the lists are gone.
     - ``make match`` (run when the leaves were drawn): netgen matched each old netlist against the drawn one. The target compared against the retired writer's netlists, so it could not follow a later retune and was removed (W5).
   * - L1
     - ``rst_n`` was released straight into every flop. Synthesis recodes the state one-hot (four state flops in the flow's netlist), so a release that the IDLE and SEARCH flops take on different edges leaves no state bit set, or two.
     - major
     - A two-flop reset synchroniser, asserted at once and released on the second edge, resets every other flop and replaces ``armed``. The search takes 59 cycles. The tone of ``top`` and the pulse of ``top_pd`` start 4 us later to keep their windows.
     - ``logic`` bench (RTL, ``signoff sim``): no failure and no unknown output over 112 reset releases during a run, from 100 ns before to 100 ns after an edge. ``top`` at tt (extracted core, other leaves from their schematics): code 12, cal_cycles 59, cal_error 0.079 %. A release that reaches the flops on different edges cannot be shown in RTL. The flow times the synchronised release (recovery and removal) at both corners.

Review of the changed plan
--------------------------

The changes above (balun, replica, current and comparator reset) were reviewed from the specification and the changed plan alone, by hand calculation and small scratch simulations of a rebuilt bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, and result
   * - E1
     - The plan enters layout with 0.22 dB of NF margin at ss_hot and 0.20 dB of S11 margin at ff_cold. In the rebuilt bench 1.5 ohm in each emitter lead takes NF at ss_hot to 5.01 dB, and 2 ohm in each base lead takes S11 at ff_cold to -6.99 dB.
     - major
     - Not fixed in the circuit, because the three attempts of doc/failures.rst found no point with more margin on both rows. The layout keeps the emitter and base leads short and wide. The extraction is capacitance only, so lead resistance is not in the signed-off figures.
     - ``noise`` and ``sparam`` on the extracted core at every corner in CI.
   * - E2
     - VCE at ff, 85 C, 1.65 V with wcs passives is 1.40 V, and the row's corners did not include it.
     - minor
     - That case is a corner of the project's configuration (``ff_hot_high_wcs``), so the ``vce`` row is judged there.
     - ``ac`` bench at ff_hot_high_wcs in CI: 1.40 V on the schematic.
   * - E3
     - With ``pd`` asserted at 1.65 V, VCE is 1.65 V, above the 1.5 V of the specification and the kit's 1.6 V.
     - minor
     - None. The bases are held at vss in power-down, so the breakdown that applies is BVCES, and the 1.5 V rule is taken in operation (R9).
     - ``pd`` bench prints ``vce_pd_v``: 1.65 V at ff_cold.
   * - E4
     - From R_ref / R_s = 18.2 kOhm / 973 ohm the search should land on code 13, but the table gave code 12.
     - minor
     - None needed. The kit resistors' end and contact resistance and the DAC's own ratios move the ratio, and the search lands where the current meets the reference. The top bench prints the code it finds.
     - ``top`` bench at tt: code 12, cal_error 0.08 % (schematic, ``signoff sim``).

Review of the signed-off circuit
--------------------------------

The circuit was read again after the model, the logic, the flow and the datasheet had landed. Figures in this section and the next come from ``.ci/run`` on a clean clone on 2026-12-22 (commit c170585), with the bypass leaf present, unless a row names another run. The sections above keep the figures of their own runs, made before the bypass leaf. The findings and what covers them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, and result
   * - M1
     - The model's gain was compared with the transistors only at 27 GHz, where its admittances are taken, so the row could only catch a broken model form there.
     - minor
     - The model bench also compares the gain at 24.25 and 29.5 GHz, and the project's row ``model_band_gain`` holds the larger error to 1 dB. The transistor gain deck now sweeps on the model's 0.25 GHz grid.
     - ``model`` bench at every corner in CI: band gain error at most 0.081 dB (ss_hot), 0.063 dB at tt. The fit procedure has known-answer tests with the larger error at either edge, a large error at 27 GHz that must not count, and missing or garbled inputs.
   * - M2
     - The extraction carries no wire resistance, and about 1 ohm in each emitter lead costs about 0.15 dB of NF against 0.17 dB of margin at ss_hot.
     - major
     - First estimated by hand from the drawn widths and lengths, which missed the via cuts. The resistance now comes from the GDS on every layout build (``layout/wires.py``), and the core was redrawn for it (W1 to W10).
     - From the GDS of the earlier drawing at typical values and 27 C: 2.71 ohm emitter, 18.5 ohm from the coupling capacitor to the bases (7.9 ohm of metal and 10.5 ohm of single cuts, against 8.7 ohm by hand), 23.0 ohm base loop with the Cc tap, 0.84 ohm collector (0.3 ohm by hand). The ``wired`` bench on that drawing gave 7.20 dB at tt and 11.90 dB at ss_hot. The redrawn core: see W1.
   * - M3
     - ``core_noise`` and ``vi_loop`` carried copies of the R_s and R_ref geometry.
     - minor
     - ``core_noise`` instantiates ``bias_mirror`` with its supply and input at vref, so its own R_s carries vref alone. ``vi_loop`` reads R_ref from the voltage and current of vi_ref's own resistor.
     - Both benches before and after at tt, ss_hot and ff_cold (``signoff sim``, core as drawn before the C_in retune): core_nf 3.7095, 4.8209 and 2.6845 dB both times, vi_loop phase margin 79.72, 81.89 and 77.38 degrees both times, I_ref error within 1e-6 percentage points.
   * - M4
     - The model's IIP3 was taken at -20 dBm, where the mixer's pair switches, and read about 20 dB high.
     - major
     - Read at -45 dBm, slope checked, cubic fitted there.
     - ``lna_tone`` and ``model``: -18.55 dBm at ff_cold, unmet (doc/failures.rst).

M2, lead resistance of the drawn core
   The first estimate took the kit's typical sheet and cut values (110 mohm/sq on Metal1, 88 mohm/sq on Metal2 to Metal5, 9 ohm a via cut) over the drawn buses and came to 2.6 ohm emitter, 8.7 ohm base and 0.3 ohm collector a side. It gave NF 5.83 dB at ss_hot through ``make leads``, which put three lumped resistors a side into a noise run. The same drawing read from its GDS with KLayout's resistance extractor gave 2.71, 18.5 and 0.84 ohm, because single Via2 cuts at the riser ends, a five-cut stack at the coupling capacitor and two Via1 cuts at each base carry most of the base resistance. ``make leads`` and its typed resistances were retired for the ``wired`` bench.

Review of the radar-mode bypass plan
------------------------------------

The radar-mode plan was reviewed from the specification, the plan and the signed-off circuit, by hand. The findings and what covers them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, and result
   * - B1
     - The off switch at each collector detunes a node that already resonates near 23 GHz, and 20-40 fF more cost 1.3-2.5 dB of gain at 29.5 GHz at ss_hot, where the margin is 1.54 dB. A smaller coil raises the load noise.
     - blocking
     - The series switch was sized against LNA gain and NF at ss_hot and radar gain at ss_cold together. It is 4 um with a 0.5 pF blocking cap, the load coils are 0.355 nH, and C_in is 139 fF. Radar gain comes from the termination. The NF aim of 4.88 dB was missed after three attempts (doc/failures.rst).
     - Every locked row in CI with the leaf present. Gain 10.32 dB at ss_hot (13.20 dB at tt), NF 4.96 dB at ss_hot, S11 -7.29 dB at ff_cold, mu and mu' at least 1.056 and 1.070, core_nf 4.97 dB. ``bypass_gain`` at least -8.60 dB (ss_hot), and -8.36 dB at ss_cold with 1.08 V of logic supply.
   * - B2
     - A closed switch with its gate at vdd_logic sees vdd_logic plus the negative swing, up to 1.64 V at +10 dBm against 1.32 V.
     - major
     - 20 kOhm gate resistors, clamps that hold each gate at vss in LNA mode only, and a divider that drives the gates at 0.9 of vdd_logic, so that the DC drive at the fast corners is 1.19 V. The clamps, off in radar mode, still hold the small switches' gates near AC ground, so the gates follow their channels only in part and the margin comes from the lower drive (doc/failures.rst).
     - ``bypass_stress`` at every corner in CI, 0 dBm at 27 GHz: 1.265 V at worst (ff_hot_high_wcs), 1.17 V at tt. The input ceiling from ``bypass_tone`` with the tone level stepped (``--at stress_dbm``) is in the datasheet.
   * - B3
     - With no current in R_drop in radar mode the collectors sit at vdda, VCE reaches 1.65 V and the mixer input steps by 0.17-0.20 V.
     - major
     - A thin-oxide PMOS header between vdda and R_drop, off in radar mode, and a divider that holds ``vload`` at 0.87 of vdda in radar mode only.
     - ``bypass`` at every corner in CI: VCE at most 1.44 V, output step at most 0.067 V (ff_hot_high_wcs), vdda current at most 0.10 mA and core current at most 4.4 nA in radar mode. The crossing ss_cold_bcs gave a step of 0.080 V (doc/crossings.rst).
   * - B4
     - A termination that holds about 20 ohm needs a 95 um switch with about 85 fF at each emitter, and the through-capacitance of the open switches is 2-5 fF a side.
     - minor
     - The termination is two short rppd with a 20 um switch at the virtual ground between them. Its capacitance and the series switch's are in the C_in retune and in every LNA-mode bench, with the real kit gates on the switch gates.
     - LNA-mode ``sparam`` and ``noise`` in CI: S11 -7.29 dB at ff_cold, mu at least 1.056, NF 4.96 dB at ss_hot. Radar-mode ``bypass_sparam``: S11 at most -8.24 dB (ff_cold).

Review of the drawn core's wiring
---------------------------------

The circuit was read after the radar mode landed, with the drawn core's wire resistance taken from its GDS, and the wiring plan was then reviewed on its own. Figures in this section come from ``.ci/run`` on a clean clone with an empty HOME on 2026-12-23 (commit ebd312e, both configurations SIGNOFF PASS) unless a row names another run. The lumped leads are a side for equal device currents.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, and result
   * - W1
     - With the wire resistance from the GDS, NF was 5.26 dB at tt, 6.53 dB at ss_hot and 5.91 dB at ff_hot_high_wcs (pins and devices as ports only), and signoff's capacitance-only extraction could not see it.
     - blocking
     - The core is redrawn as an RF layout: one row a side, Cc in four pieces under the devices that they drive, emitter buses from the centre on Metal2 to TopMetal1, via arrays on every RF path, collectors on Metal1 straight to their load resistor.
     - Own rows nf_wired, gain_wired and s11_wired at every corner (``wired`` bench): nf_wired 3.59 dB at tt and 4.88 dB at worst (ss_hot), gain_wired at least 11.24 dB (ss_hot), s11_wired at most -7.60 dB (ff_cold). Leads at the high values and 85 C: 0.300 ohm emitter, 0.717 ohm base loop, 0.111 ohm collector, against 0.4, 0.7 and 0.3 ohm (the base loop's excess is in doc/failures.rst).
   * - W2
     - A hand estimate of the leads missed half the base resistance, because it counted metal and not cuts, and typed numbers go stale when the layout moves.
     - major
     - ``make layout`` runs ``layout/wires.py`` after the GDS is written, and the ``wired`` bench reads only its meshes. ``make leads`` is gone.
     - ``tests/wires.test``: a Metal2 strip at 27 and 85 C in all three value sets, a 4 by 4 Via1 array, a TopMetal1 strip at its skin-limited value and a mesh simulated in ngspice, each within 1 % of its hand figure (all within 0.1 %), and garbled, missing and ambiguous inputs that must fail. 63 Tcl tests pass in CI.
   * - W3
     - The capacitance-only NF at ss_hot had 0.04 dB of margin, so no wiring fitted.
     - major
     - A balanced search with the wire budget as fixed resistors (doc/failures.rst): 6 % more core current (R_s 918 ohm, R_ref 17.1 kOhm), a balun of 0.34 nH to 0.155 nH at k 0.8, Cc 545 fF, C_in 114 fF, 0.35 nH coils and a 30 um termination switch. At k 0.75 no point met NF and S11 together, so the balun must be drawn to a coupling of at least 0.78 (S11 at ff_cold loses about 0.28 dB for each 0.01 below 0.8).
     - ``noise`` in CI: 4.57 dB at ss_hot against the aim of 4.8 dB, 3.43 dB at tt. S11 -7.62 dB at ff_cold, gain 11.49 dB at ss_hot, power 7.49 mW at tt, every radar row met.
   * - W4
     - A layout slip that thins the RF wiring passes DRC, LVS and every capacitance-only row.
     - major
     - Planted fault ``emitter_feed_cut``: one TopVia1 cut under the pin where the emitter feed's array belongs.
     - Caught by nf_wired in CI: 5.56 dB at ss_hot and above 5 dB at ff_hot_high_wcs. A scratch copy with the patch passed the kit's DRC and LVS, and its noise, ac and sparam figures equal the clean core's to the last digit printed.
   * - W5
     - ``make match`` compared against the retired writer's netlists and could not pass.
     - minor
     - Removed with its text.
     - none
   * - W6
     - Each Cc top plate reached its emitter through about 4.5 ohm and C_in through one TopVia1 cut, and a mesh with only the pin and the devices as ports drops those leads.
     - blocking
     - Every capacitor plate on the six nets is a port of its mesh. The Cc top plates are reached on TopMetal1 strips with no cut. C_in is two pieces at the row ends.
     - ``wired`` bench in CI with every plate on its own node. Shorting parts of the meshes at ss_hot (scratch runs of the wired noise deck, with the redrawn core's first 405 fF of Cc): C_in's leads cost 0.20 dB, the Cc top plates 0.08 dB and the emitters 0.03 dB. C_in's leads have no line in the budget and are the largest wire cost left (doc/failures.rst).
   * - W7
     - The budget was stated at typical values and 27 C, and ff_cold took typical values in place of the kit's low ones.
     - major
     - The budget holds at the high values and 85 C. The bench takes the high values at wcs corners and the low ones at bcs corners, and the metals take aluminium's coefficient (CRC Handbook, named in the script).
     - ``wired`` at five corners in CI. ``make all`` prints the lumped leads for each value set.
   * - W8
     - With Cc split beside the devices a base net has several feeds, and a single feed would charge every device the path from one piece.
     - major
     - A base net is fed only through its Cc pieces, each a port. A feed that cannot be told apart fails the run.
     - ``tests/wires.test`` (pins on two nets, missing labels) and the redrawn core in CI, four pieces a side.
   * - W9
     - TopMetal1 and TopMetal2 are several skin depths thick at 29.5 GHz, so their DC sheet resistance is 3 to 6 times too low.
     - major
     - Both take rho / delta at 29.5 GHz. Metal1 to Metal5 keep their DC values.
     - The TopMetal1 strip of ``tests/wires.test`` against its skin-limited hand figure at 27 and 85 C.
   * - W10
     - A single cut on one device's own stack costs about 0.01 dB, so a fault there would not be caught.
     - major
     - The planted slip sits on the emitter feed, which a whole side shares.
     - ``emitter_feed_cut`` above, shown to cross 5 dB before it landed.

The crossings were run again after the redraw and the new match (``make crossings`` on the sources of commit ebd312e, doc/crossings.rst). Every row is met there, and the thinnest margin is the radar-mode output step at ss_cold_bcs (0.093 V against 0.1 V).
