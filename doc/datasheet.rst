pipcal-lna datasheet
====================

pipcal-lna is a differential low-noise amplifier for the 24.25-29.5 GHz 5G NR FR2 receive path on IHP SG13G2, with two modes. In LNA mode, the communications mode, a capacitively cross-coupled common-base pair of npn13G2 devices takes the balun secondary at its emitters and drives a shunt-peaked load, which the mixer input loads directly. A 5-bit current DAC biases the pair through a degenerated replica, and after reset a successive-approximation search trims the DAC until a copy of the replica current develops the 0.4 V reference across an rsil resistor. The calibrated core current is 8 vref / R_s, so the bias follows the rsil resistor and the noise figure holds over process, supply and temperature.

In radar mode, where the transmitters leak strong signals into the receiver, the amplifier is powered down and the ``bypass_switch`` leaf joins each emitter to its collector through a series NMOS switch and a blocking capacitor, with a switched termination across the emitters for the match. The mixer then sees the balun secondary directly, at about -7.5 dB of gain and an IIP3 above +10 dBm.

Sources of the figures
----------------------

Each figure is marked with its source:

- extraction: the core (``lna_core``) from its Magic extraction (capacitance only), with the other leaves from their xschem schematics
- extraction with wires: the same, with the resistance of the pair's six RF nets reduced from the GDS by KLayout's resistance extractor (``layout/wires.py``), in the ``wired`` bench
- model: the Verilog-A model, its parameters taken from extraction runs at the same corner
- RTL: the Icarus testbench of ``cal_sar``
- flow: the routed ``cal_sar`` from the kit's stock OpenROAD flow

Unless a row names a make target, the figure comes from ``signoff run`` in ``.ci/run`` on a clean clone with an empty HOME (commit ebd312e on 2026-12-23, both configurations ended in SIGNOFF PASS, 486 s of wall time). The two IIP3 rows at 27 GHz come from ``signoff sim`` of the ``lna_tone`` and ``model`` benches at the five corners on the sources of commit 5b8063e, which read the intercept in the cubic region and changed no circuit. Both miss -10 dBm at four corners and stand on the pending list, so the models configuration now ends in SIGNOFF OPEN. The bypass leaf is simulated from its schematic with estimated wire loads, like the other leaves beside the core. The corners are tt (1.5 V, 27 C), ss_cold (1.35 V, -40 C, wcs passives), ss_hot (1.35 V, 85 C, wcs), ff_cold (1.65 V, -40 C, bcs) and ff_hot_high_wcs (ff, 1.65 V, 85 C, wcs). The logic supply follows as 1.2, 1.08, 1.08, 1.32 and 1.32 V.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - use
   * - ``rf_inp``, ``rf_inn``
     - in
     - RF
     - balun secondary, pair emitters
   * - ``rf_ct``
     - in
     - RF
     - balun centre tap, degeneration return
   * - ``rf_outp``, ``rf_outn``
     - out
     - RF, DC-coupled
     - to the mixer input
   * - ``vdda``
     - supply
     - 1.5 V
     - core and bias
   * - ``vdd_logic``
     - supply
     - 1.2 V
     - comparator and logic
   * - ``vss``
     - ground
     - 0
     - common
   * - ``clk``
     - in
     - logic
     - 0.5 MHz clock
   * - ``vref``
     - in
     - 0.4 V
     - reference, from 1 kOhm
   * - ``rst_n``
     - in
     - logic
     - low resets, and the search starts two clock edges after it rises
   * - ``pd``
     - in
     - logic
     - high zeroes the bias at once, and a pulse during the search restarts it
   * - ``bypass``
     - in
     - logic
     - high selects radar mode

The mode follows ``pd`` and ``bypass`` through kit gates, with no clock edge:

.. list-table::
   :header-rows: 1

   * - ``pd``
     - ``bypass``
     - mode
     - bias
     - bypass switches and termination
     - ``vload``
     - search
   * - 0
     - 0
     - LNA
     - calibrated code
     - open
     - from R_drop, header on
     - runs after reset, then holds
   * - 0
     - 1
     - radar
     - zero
     - closed
     - held at 0.87 vdda, header off
     - restarts when ``bypass`` falls if it rose during the search, otherwise holds the code
   * - 1
     - x
     - power-down
     - zero
     - open
     - at vdda, header on
     - restarts when ``pd`` falls if it rose during the search, otherwise holds the code

In power-down the pair's collector-emitter voltage equals ``vdda``, 1.65 V at ff_cold in the ``pd`` bench, with the bases held at vss, so BVCES applies; the 1.5 V rows are taken in LNA and radar mode.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - ``vdda``
     - 1.35 to 1.65 V
   * - ``vdd_logic``
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - source
     - on-chip balun from a 50 ohm port (bench model: 0.34 nH primary, 0.155 nH secondary, k 0.8, Q 12); the match needs k of at least 0.78
   * - load
     - the mixer's transconductor pair (npn13G2, 0.5 mA a side), and a 100 ohm differential port for S-parameters
   * - load coils
     - 0.35 nH, Q 12, outside the drawn core

``vdda`` must be settled before the first strobe, about 25 us after ``rst_n`` rises.

Performance
-----------

LNA mode. The radar-mode rows follow in their own section.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 22 10

   * - row
     - limit
     - tt
     - worst (corner)
     - source
   * - gain over the band
     - >= 10 dB
     - 14.41 dB
     - 11.49 dB (ss_hot)
     - extraction
   * - NF over the band
     - <= 5 dB
     - 3.43 dB
     - 4.57 dB (ss_hot)
     - extraction
   * - NF, stretch at tt
     - <= 4 dB
     - 3.43 dB
     - met
     - extraction
   * - NF over the band with the wire resistance (own row nf_wired)
     - <= 5 dB
     - 3.59 dB
     - 4.88 dB (ss_hot)
     - extraction with wires
   * - gain over the band with the wire resistance (own row gain_wired)
     - >= 10 dB
     - 14.27 dB
     - 11.24 dB (ss_hot)
     - extraction with wires
   * - S11 over the band with the wire resistance (own row s11_wired)
     - <= -7 dB
     - -10.45 dB
     - -7.60 dB (ff_cold)
     - extraction with wires
   * - S11 over the band
     - <= -7 dB
     - -10.63 dB
     - -7.62 dB (ff_cold)
     - extraction
   * - S11, stretch at tt
     - <= -10 dB
     - -10.63 dB
     - met
     - extraction
   * - mu, 0.1-100 GHz
     - > 1
     - 1.079
     - 1.056 (ff_hot_high_wcs)
     - extraction
   * - mu', 0.1-100 GHz
     - > 1
     - 1.131
     - 1.122 (ff_hot_high_wcs)
     - extraction
   * - highest VCE at the operating point, without signal
     - <= 1.5 V
     - 1.17 V
     - 1.38 V (ff_hot_high_wcs)
     - extraction
   * - calibration error
     - <= 6 %
     - 0.49 %
     - 2.03 % (ff_hot_high_wcs)
     - extraction
   * - calibration error, 10 mismatch samples at 1.35 V, -40 C
     - <= 6 %
     -
     - 2.66 % (sample 4)
     - extraction
   * - calibration error, 10 mismatch samples at ff_hot_high_wcs
     - <= 6 %
     -
     - 3.98 % (sample 6)
     - extraction
   * - search length
     - <= 64 cycles
     - 59
     - 59
     - extraction
   * - tone gain at 27 GHz in the whole circuit
     - >= 10 dB
     - 17.65 dB
     - 14.43 dB (ss_hot)
     - extraction
   * - power
     - <= 8 mW at tt
     - 7.49 mW
     - 11.90 mW (ff_cold, no limit there)
     - extraction
   * - core current in power-down
     - <= 1 uA
     - 2.4e-8 uA
     - 1.2e-6 uA (ff_hot_high_wcs)
     - extraction
   * - phase margin of the V-to-I loop
     - >= 60 deg
     - 79.8 deg
     - 77.4 deg (ff_cold)
     - extraction
   * - IIP3 at 27 GHz, at -45 dBm a tone, mixer load
     - >= -10 dBm
     - -13.02 dBm
     - -18.53 dBm (ff_cold), missed
     - model
   * - the same from two tones in a transient (own row)
     - >= -10 dBm
     - -12.99 dBm
     - -18.55 dBm (ff_cold), missed
     - extraction
   * - model against transistor gain at 27 GHz
     - <= 1 dB
     - 0.0003 dB
     - 0.0005 dB (ff_hot_high_wcs)
     - model
   * - model against transistor gain at 24.25 and 29.5 GHz
     - <= 1 dB
     - 0.069 dB
     - 0.088 dB (ss_hot)
     - model
   * - DC level at the mixer input
     - >= 1.0 V
     - 1.31 V
     - 1.12 V (ss_cold)
     - extraction, through the model bench
   * - calibration after a 0.5 us ``pd`` pulse
     - <= 6 %
     - 0.49 %
     - 2.03 % (ff_hot_high_wcs)
     - extraction
   * - calibration after ``pd`` over three edges during the search
     - <= 6 %
     - 0.49 %
     - 2.03 % (ff_hot_high_wcs)
     - extraction
   * - held code across ``pd`` after ``done``
     - 0 codes
     - 0
     - 0
     - extraction
   * - wake-up after ``pd``, to 1 % of the current
     - <= 2 us
     - 0.38 us
     - 0.48 us (ss_hot)
     - extraction
   * - common-mode ringing 2 ns after a kick
     - <= 5 %
     - 1.03 %
     - 2.65 % (ss_hot)
     - extraction
   * - NF of the core alone (``signoff/lna_core.toml``)
     - <= 5 dB
     - 3.47 dB
     - 4.57 dB (ss_hot)
     - extraction
   * - failed checks of the logic testbench
     - 0
     - 0
     -
     - RTL
   * - unknown outputs after reset
     - 0
     - 0
     -
     - RTL
   * - routing violations
     - 0
     - 0
     -
     - flow
   * - setup slack, slow and fast with 5 % derate
     - >= 0 ns
     - 1599.1 ns
     -
     - flow
   * - hold slack, slow and fast with 5 % derate
     - >= 0 ns
     - 0.097 ns
     -
     - flow

The logic and flow rows are judged once, at tt, because the logic testbench is digital and the flow times its own slow and fast Liberty corners in one run. The power limit holds at tt only, and the ff_cold figure is given because the calibrated current is highest there (5.05 mA).

Further figures
---------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source and run
   * - calibrated core current
     - 3.49 mA at tt, from 2.56 mA (ss_hot) to 5.05 mA (ff_cold)
     - extraction, ``top`` in CI
   * - calibrated code
     - 12 at tt, from 4 (ff_hot_high_wcs) to 24 (ss_cold), as before the retune
     - extraction, ``top`` in CI
   * - calibration time
     - 59 cycles of the 0.5 MHz clock, 117 us from the reset release to ``done``, at every corner
     - extraction, ``top`` in CI
   * - DAC step
     - 1/40 of the target current, which is 2.1 % (code 24) to 3.5 % (code 4) of the held current
     - DAC law of the design, codes from ``top`` in CI
   * - core current in power-down after ``done``
     - 1.7 nA at tt, at most 2.4 nA (ss_hot)
     - extraction, ``pd_cycle`` in CI
   * - wake-up time
     - 0.30 us (ff_cold) to 0.48 us (ss_hot), from the fall of ``pd`` until the core current stays within 1 %
     - extraction, ``pd_cycle`` in CI
   * - search restarted by ``pd`` during the search
     - 76 cycles from reset to ``done`` with ``pd`` from 31.5 to 37.5 us, same code as without ``pd``
     - extraction, ``pd_cycle`` in CI
   * - IIP3 over the band, at -45 dBm a tone
     - -19.95 dBm at worst (ff_cold, 24.25 GHz, where the products rise only 2.55 dB per dB); -10 dBm is met only from 27 GHz up at ss_hot, from 28.25 GHz up at ss_cold and at 29.5 GHz at tt and ff_hot_high_wcs (doc/model.rst)
     - model, ``make model_records`` on the sources of commit d07ef73
   * - input P1dB over the band
     - not given: the cubic term is fitted at -45 dBm and the model has no clipping
     - model, ``make model_records`` on the sources of commit d07ef73
   * - gain and NF, model against transistors over 20-35 GHz
     - within 0.17 dB and 0.31 dB at every corner
     - model and extraction, ``make model_records`` on the sources of commit d07ef73
   * - leads of the RF nets, lumped a side for equal device currents
     - emitter 0.157 ohm, base loop 0.433 ohm, collector 0.073 ohm at typical values and 27 C; 0.300, 0.717 and 0.111 ohm at the high values and 85 C (budget 0.4, 0.7 and 0.3 ohm)
     - GDS, ``layout/wires.py`` in ``make all`` of the CI run
   * - core area
     - 13386 um2
     - extraction, ``signoff/lna_core.toml`` in CI
   * - ``cal_sar`` area
     - 2210 um2 in 135 cells, before fill
     - flow, ``flow`` bench in CI

The IIP3 in LNA mode is set by the mixer's undegenerated input pair, whose nonlinear base charge flows into the load, so it falls as the gain rises and is lowest at ff_cold (doc/failures.rst). The noise figure is taken from ``.noise`` with the port held at 290 K. ngspice has no periodic noise analysis and its devices are silent in transient, so the calibration logic and comparator add no noise to these figures. They are idle after ``done`` except for the clock.

Radar mode
----------

In radar mode the bias is zeroed through the power-down path and ``bypass_switch`` closes. Each emitter reaches its collector through a 4 um sg13_lv NMOS and a 0.5 pF blocking capacitor, and a termination of two short rppd with a 30 um NMOS at the virtual ground between them holds the match. The switch gates sit at 0.9 of ``vdd_logic`` behind 20 kOhm. A thin-oxide header turns R_drop off, and a divider holds ``vload`` at 0.87 of ``vdda``, so that the mixer input keeps its DC level and no npn13G2 sees more than 1.5 V at the operating point. The figures are from the same CI run, at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 22 10

   * - row
     - limit
     - tt
     - worst (corner)
     - source
   * - gain over the band, port EMF/2 to the mixer input
     - >= -10 dB
     - -7.79 dB
     - -8.68 dB (ss_hot)
     - extraction
   * - S11 over the band, 100 ohm differential output port
     - <= -7 dB
     - -10.89 dB
     - -9.70 dB (ff_cold)
     - extraction
   * - IIP3 at 27 GHz, two tones in a transient, mixer load
     - >= +10 dBm
     - 13.09 dBm
     - 11.23 dBm (ff_cold)
     - extraction
   * - gate-to-channel voltage of any switch, 0 dBm at 27 GHz
     - <= 1.32 V
     - 1.156 V
     - 1.256 V (ff_hot_high_wcs)
     - extraction
   * - VCE of any npn13G2 at the operating point, the mixer's pair included
     - <= 1.5 V
     - 1.30 V
     - 1.44 V (ff_hot_high_wcs)
     - extraction
   * - DC step at the mixer input between the modes
     - <= 0.1 V
     - 0.004 V
     - 0.059 V (ff_hot_high_wcs)
     - extraction
   * - core current through the balun's centre tap
     - <= 1 uA
     - 6.1e-4 uA
     - 6.0e-3 uA (ff_hot_high_wcs)
     - extraction
   * - current from ``vdda``
     - <= 1 mA
     - 0.042 mA
     - 0.103 mA (ff_hot_high_wcs)
     - extraction
   * - calibration after ``bypass`` over three edges during the search
     - <= 6 %
     - 0.49 %
     - 2.03 % (ff_hot_high_wcs)
     - extraction
   * - held code across ``bypass`` after ``done``
     - 0 codes
     - 0
     - 0
     - extraction
   * - wake-up after ``bypass``, to 1 % of the current
     - <= 2 us
     - 0.38 us
     - 0.48 us (ss_hot)
     - extraction

Further figures of radar mode:

- The gain at 27 GHz is -6.6 dB at tt from the two-tone transient (``tone_gain_db`` of ``bypass_tone``), and the band edges set the row. The IM3 slope between -30 and -25 dBm is 2.88-2.96 dB per dB at every corner.
- The ``vdda`` current is 24 uA (ss_cold) to 103 uA (ff_hot_high_wcs). It flows in the ``vload`` divider and as leakage of the off devices, and no run splits it between them. The gate divider (about 180 kOhm) draws about 7 uA from the logic gate that drives it, which no row measures.
- The input ceiling in radar mode is about +4.5 dBm of available power at 27 GHz. There the gate-to-channel voltage of the closed switches reaches 1.32 V at the fast corners (1.305 V at ff_cold and 1.310 V at ff_hot_high_wcs at +4 dBm, 1.340 V and 1.349 V at +6 dBm). It reaches 1.32 V at about +8.5 dBm at tt and +10 dBm at the slow corners. The channel ends reach -0.45 V, where their n+ junctions start to conduct at 85 C, at about +10 dBm at ss_hot and +10.5 dBm at ff_hot_high_wcs. These come from ``make ceiling`` (``bypass_tone`` with the tone stepped from +2 to +12 dBm in 2 dB steps, the levels between steps by interpolation), on the sources of commit ebd312e.
- In LNA mode the open series switches' drains follow the collectors through their blocking caps while the clamps hold the gates at vss. Their drains reach -0.45 V at about -8.5 dBm at ff_cold and -7 dBm at ff_hot_high_wcs, and the gate-to-drain voltage reaches 1.32 V at about -5 dBm at ff_cold (``make ceiling``, ``lna_stress`` from -14 to -4 dBm, same sources). These are about 1 dB lower than the earlier core gave (-6 and -4 dBm). These levels count the open switches only: under signal the pair's peak collector-emitter voltage passes 1.5 V at lower input levels at the fast corners, and the VCE row above is taken at the operating point, without signal.
- Calibration is not disturbed by radar mode: ``bypass_cycle`` lands the same code as ``top`` at every corner after a radar interval during the search, holds it across one after ``done``, and the core current stays at 1-4 nA during the interval.

Plots
-----

The RF and calibration plots are drawn by ``make plots`` from plot decks on the extracted core, with the other leaves from their schematics, run on 2026-12-23 on the sources of the CI run above. The RF plots cover the five corners and the calibration plot is at tt.

.. figure:: gain.png

   Voltage gain from half the port EMF to the mixer input over 20-35 GHz.

.. figure:: nf.png

   Noise figure over 20-35 GHz, balun included, on the extracted core (solid), and over 24-30 GHz with the wire resistance of the RF nets from the GDS, as in the ``wired`` bench (dashed).

.. figure:: s11.png

   S11 at the 50 ohm port with a 100 ohm differential output port, 0.1-100 GHz.

.. figure:: stability.png

   mu and mu' from 0.1 to 100 GHz.

.. figure:: radar.png

   Gain and S11 in LNA mode (solid) and radar mode (dashed) over 20-35 GHz at the five corners.

.. figure:: calibration.png

   Calibration after reset at tt: vsense, vref and the code, with ``done`` at 123 us.

.. figure:: lna_core.png

   Drawn core (``make picture``): Q1 in the upper row and Q2 in the lower one, each under its load resistor, with the replica and dummies at the row ends and the split coupling capacitors in the channel between the rows.

.. figure:: cal_sar_routed.png

   Routed ``cal_sar`` from the stock flow (``make flow_picture``).

The model, its block runs and its records are described in doc/model.rst, and the search logic in doc/cal_sar.rst.
