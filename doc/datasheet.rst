pipcal-lna datasheet
====================

pipcal-lna is a differential low-noise amplifier for the 24.25-29.5 GHz 5G NR FR2 receive path on IHP SG13G2. A capacitively cross-coupled common-base pair of npn13G2 devices takes the balun secondary at its emitters and drives a shunt-peaked load, which the mixer input loads directly. A 5-bit current DAC biases the pair through a degenerated replica, and after reset a successive-approximation search trims the DAC until a copy of the replica current develops the 0.4 V reference across an rsil resistor. The calibrated core current is 8 vref / R_s, so the bias follows the rsil resistor and the noise figure holds over process, supply and temperature.

Sources of the figures
----------------------

Each figure is marked with its source:

- extraction: the core (``lna_core``) from its Magic extraction (capacitance only), with the other leaves from their xschem schematics
- model: the Verilog-A model, its parameters taken from extraction runs at the same corner
- RTL: the Icarus testbench of ``cal_sar``
- flow: the routed ``cal_sar`` from the kit's stock OpenROAD flow

Unless a row names a make target, the figure comes from ``signoff run`` in ``.ci/run`` on a clean clone with an empty HOME on 2026-12-22 (commit e6b65e9, both configurations ended in SIGNOFF PASS, 260 s of wall time; every figure was the same in the run before it). The corners are tt (1.5 V, 27 C), ss_cold (1.35 V, -40 C, wcs passives), ss_hot (1.35 V, 85 C, wcs), ff_cold (1.65 V, -40 C, bcs) and ff_hot_high_wcs (ff, 1.65 V, 85 C, wcs). The logic supply follows as 1.2, 1.08, 1.08, 1.32 and 1.32 V.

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
     - on-chip balun from a 50 ohm port (bench model: 0.44 nH primary, 0.16 nH secondary, k 0.75, Q 12)
   * - load
     - the mixer's transconductor pair (npn13G2, 0.5 mA a side), and a 100 ohm differential port for S-parameters
   * - load coils
     - 0.42 nH, Q 12, outside the drawn core

``vdda`` must be settled before the first strobe, about 25 us after ``rst_n`` rises.

Performance
-----------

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
     - 14.28 dB
     - 11.54 dB (ss_hot)
     - extraction
   * - NF over the band
     - <= 5 dB
     - 3.71 dB
     - 4.83 dB (ss_hot)
     - extraction
   * - NF, stretch at tt
     - <= 4 dB
     - 3.71 dB
     - met
     - extraction
   * - S11 over the band
     - <= -7 dB
     - -9.48 dB
     - -7.29 dB (ff_cold)
     - extraction
   * - S11, stretch at tt
     - <= -10 dB
     - -9.48 dB
     - missed by 0.52 dB
     - extraction
   * - mu, 0.1-100 GHz
     - > 1
     - 1.111
     - 1.083 (ff_hot_high_wcs)
     - extraction
   * - mu', 0.1-100 GHz
     - > 1
     - 1.075
     - 1.070 (ff_hot_high_wcs)
     - extraction
   * - highest VCE in operation
     - <= 1.5 V
     - 1.20 V
     - 1.40 V (ff_hot_high_wcs)
     - extraction
   * - calibration error
     - <= 6 %
     - 0.08 %
     - 2.54 % (ff_hot_high_wcs)
     - extraction
   * - calibration error, 10 mismatch samples at 1.35 V, -40 C
     - <= 6 %
     -
     - 2.77 % (sample 5)
     - extraction
   * - calibration error, 10 mismatch samples at ff_hot_high_wcs
     - <= 6 %
     -
     - 2.72 % (sample 6)
     - extraction
   * - search length
     - <= 64 cycles
     - 59
     - 59
     - extraction
   * - tone gain at 27 GHz in the whole circuit
     - >= 10 dB
     - 17.43 dB
     - 14.41 dB (ss_hot)
     - extraction
   * - power
     - <= 8 mW at tt
     - 7.07 mW
     - 11.25 mW (ff_cold, no limit there)
     - extraction
   * - core current in power-down
     - <= 1 uA
     - 2.4e-8 uA
     - 1.2e-6 uA (ff_hot_high_wcs)
     - extraction
   * - phase margin of the V-to-I loop
     - >= 60 deg
     - 79.7 deg
     - 77.4 deg (ff_cold)
     - extraction
   * - IIP3 at 27 GHz
     - >= -10 dBm
     - 1.64 dBm
     - 0.81 dBm (ff_hot_high_wcs)
     - model
   * - model against transistor gain at 27 GHz
     - <= 1 dB
     - 0.0002 dB
     - 0.0003 dB (ss_hot)
     - model
   * - DC level at the mixer input
     - >= 1.0 V
     - 1.33 V
     - 1.15 V (ss_cold)
     - extraction, through the model bench
   * - calibration after a 0.5 us ``pd`` pulse
     - <= 6 %
     - 0.08 %
     - 2.54 % (ff_hot_high_wcs)
     - extraction
   * - calibration after ``pd`` over three edges during the search
     - <= 6 %
     - 0.08 %
     - 2.54 % (ff_hot_high_wcs)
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
     - 0.47 %
     - 1.30 % (ss_hot)
     - extraction
   * - NF of the core alone (``signoff/lna_core.toml``)
     - <= 5 dB
     - 3.71 dB
     - 4.82 dB (ss_hot)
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

The logic and flow rows are judged once, at tt, because the logic testbench is digital and the flow times its own slow and fast Liberty corners in one run. The power limit holds at tt only, and the ff_cold figure is given because the calibrated current is highest there (4.78 mA).

Further figures
---------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source and run
   * - calibrated core current
     - 3.30 mA at tt, from 2.42 mA (ss_hot) to 4.78 mA (ff_cold)
     - extraction, ``top`` in CI
   * - calibrated code
     - 12 at tt, from 4 (ff_hot_high_wcs) to 24 (ss_cold)
     - extraction, ``top`` in CI
   * - calibration time
     - 59 cycles of the 0.5 MHz clock, 117 us from the reset release to ``done``, at every corner
     - extraction, ``top`` in CI
   * - DAC step
     - 1/40 of the target current, which is 2.1 % (code 24) to 3.5 % (code 4) of the held current
     - DAC law of the design, codes from ``top`` in CI
   * - core current in power-down after ``done``
     - 1.2 nA at tt, at most 1.8 nA (ss_hot)
     - extraction, ``pd_cycle`` in CI
   * - wake-up time
     - 0.31 us (ff_cold) to 0.48 us (ss_hot), from the fall of ``pd`` until the core current stays within 1 %
     - extraction, ``pd_cycle`` in CI
   * - search restarted by ``pd`` during the search
     - 76 cycles from reset to ``done`` with ``pd`` from 31.5 to 37.5 us, same code as without ``pd``
     - extraction, ``pd_cycle`` in CI
   * - IIP3 over the band
     - -0.31 dBm (ff_hot_high_wcs, 24.25 GHz) at worst
     - model, ``make model_records``
   * - input P1dB over the band
     - -5.8 to 4.9 dBm, an upper bound because the model has no clipping
     - model, ``make model_records``
   * - gain and NF, model against transistors over 20-35 GHz
     - within 0.17 dB and 0.25 dB at every corner
     - model and extraction, ``make model_records``
   * - core area
     - 15814 um2
     - extraction, ``signoff/lna_core.toml`` in CI
   * - ``cal_sar`` area
     - 2210 um2 in 135 cells, before fill
     - flow, ``flow`` bench in CI

The noise figure is taken from ``.noise`` with the port held at 290 K. ngspice has no periodic noise analysis and its devices are silent in transient, so the calibration logic and comparator add no noise to these figures. They are idle after ``done`` except for the clock.

Plots
-----

The RF and calibration plots are drawn by ``make plots`` from plot decks on the extracted core, with the other leaves from their schematics, run on 2026-12-22 after the CI run above and on the same sources. The RF plots cover the five corners and the calibration plot is at tt.

.. figure:: gain.png

   Voltage gain from half the port EMF to the mixer input over 20-35 GHz.

.. figure:: nf.png

   Noise figure over 20-35 GHz, balun included.

.. figure:: s11.png

   S11 at the 50 ohm port with a 100 ohm differential output port, 0.1-100 GHz.

.. figure:: stability.png

   mu and mu' from 0.1 to 100 GHz.

.. figure:: calibration.png

   Calibration after reset at tt: vsense, vref and the code, with ``done`` at 123 us.

.. figure:: lna_core.png

   Drawn core (``make picture``): the pair's sixteen devices and the replica's eight in two point-symmetric rows with end dummies.

.. figure:: cal_sar_routed.png

   Routed ``cal_sar`` from the stock flow (``make flow_picture``).

The model, its block runs and its records are described in doc/model.rst, and the search logic in doc/cal_sar.rst.
