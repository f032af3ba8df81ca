Verilog-A model
===============

``model/pipcal_lna.va`` describes the amplifier from the balun secondary (``inp``, ``inn``) to the mixer input (``outp``, ``outn``), core and load coils together. It is a two-port in admittance form with series and shunt input noise and a cubic term on the transconductance. OpenVAF compiles it (``make model``) into ``build/model/pipcal_lna.osdi``, which the configuration lists under ``[spice] osdi``. It is continuous-time only.

Equations
---------

With ``v1`` the differential voltage behind the series noise source and ``v2`` the differential output voltage:

- input: ``i1 = G11 v1 + C11 dv1/dt + G12 v2 + C12 dv2/dt``
- output: ``i2 = gm (v1 - a3 v1^3) + C21 dv1/dt + G22 v2 + C22 dv2/dt``, beside two load branches of ``R_L + L_L d/dt`` per side to the output bias
- noise: a series voltage ``en`` ahead of the input and a shunt current ``in = iu + Gc en + Cc d(en)/dt``, both white

The model is differential only. Its inputs take their DC path from the balun's centre tap, and the common mode (row cm_stability) is judged on the transistors alone. Each admittance term is ``G + jwC``, so the model equals the block runs exactly at 27 GHz, and elsewhere follows them as far as a conductance and a capacitance can. The load branches carry most of the frequency dependence of Y22.

Parameters
----------

The ``model`` bench (``benches/model.tcl``, a command bench) takes every parameter from transistor runs at the corner that it is run at, with the core's extracted netlist and the other leaves from their schematics. Each deck trims the DAC with the same DC search as the RF benches.

.. list-table::
   :header-rows: 1

   * - deck
     - run
     - parameters
   * - ``transistor_gain``
     - port, balun, amplifier and mixer load: AC and noise over 20-35 GHz
     - output bias, the transistor gain that ``gain_error_db`` compares with
   * - ``transistor_admittance``
     - differential ports at the emitters and the outputs, AC over 20-35 GHz
     - G11, C11, G12, C12, gm, C21 at 27 GHz, and G22, C22, R_L, L_L fitted to Y22 from 20 to 35 GHz with Y22 exact at 27 GHz
   * - ``transistor_noise_series``
     - input noise at 27 GHz from a voltage source behind a short, 50 ohm and 50 ohm of inductive reactance, all noiseless
     - ``en``, and Gc and Cc with the open case
   * - ``transistor_noise_open``
     - input noise at 27 GHz from an ideal current source
     - total ``in``
   * - ``transistor_tone``
     - two tones at 26.5 and 27.5 GHz of -45 dBm available power each, in a transient of 3 ns
     - the third-order products at 25.5 and 28.5 GHz, as phasors over the last 2 ns

The cubic term ``a3`` is then fitted in the same fixture, with the same mixer load and the same two tones. At -45 dBm a tone the mixer's input pair is still in its cubic region, so each product is a phasor linear in ``a3``. Two model runs (``a3`` of 0 and 100 /V^2) give that line, and ``a3`` is the real value that brings both products nearest the transistors' in least squares. The mixer load's own products are therefore in every run and are not counted twice. They are most of the products, because the mixer's undegenerated pair puts its nonlinear base charge into the load (doc/failures.rst), so ``a3`` is small, and its sign changes with the corner. The fitted model is then run at -45 and -40 dBm in the same deck, and the bench prints the gap of its worse product to the transistors' at -45 dBm as ``im3_fit_error_db``.

The parameters are written to ``model.params`` in the run folder. At tt (``make model_records``, sources of commit d07ef73): gm -48.3 mS, G11 49.9 mS, C11 274 fF, R_L 9.29 ohm and L_L 0.352 nH per side (the drawn 5 ohm with the coil's 4.9 ohm of loss, and the 0.35 nH coil), ``en`` 0.45 nV/rtHz, ``iu`` 6.3 pA/rtHz. a3 is -7.27 /V^2 at tt and lies between -10.9 and +6.3 /V^2 over the five corners, with the worse product within 0.25 dB of the transistors'.

Figures
-------

The bench then runs the model in the fixture of the RF benches (50 ohm port, balun, model, mixer load) and prints:

- ``gain_error_db``, the gap between the model's AC gain at 27 GHz and the transistor gain from ``transistor_gain`` (row model_gain)
- ``iip3_dbm``, from the fitted model in the deck of the fit (two tones at 26.5 and 27.5 GHz, a single-bin DFT over 2 ns), read at -45 dBm a tone from the worse product, and given only when the products rise 3 +- 0.3 dB per dB up to -40 dBm (row iip3). The slope is printed as ``im3_slope``.
- ``output_bias_v``, the DC level of the outputs at the mixer input, which the model uses as its output bias (row mixer_bias)
- ``band_gain_error_db``, the larger gap between the model's and the transistors' gain at 24.25 and 29.5 GHz (the project's row model_band_gain, at most 1 dB)
- ``im3_fit_error_db``, the gap of the fitted model's worse third-order product to the transistors' at -45 dBm a tone (the project's row model_im3, at most 1 dB)

Because the admittances are taken at 27 GHz, ``gain_error_db`` stays near zero by construction. The row checks that the extraction and the model code agree. ``band_gain_error_db`` judges the model off that point, at the band edges, and the records below show the fit over 20-35 GHz. The ``transistor_gain`` deck sweeps its AC on the model's 0.25 GHz grid, so both gains are read at the same points.

Records
-------

``make model_records`` runs the model bench at the five corners and then, from each corner's ``model.params``, compares gain and NF over 20-35 GHz with the transistors, and runs the model for IIP3 (two tones 1 GHz apart, read at -45 dBm a tone with the products' slope to -40 dBm) and input P1dB (1 dB steps) at five frequencies across the band.

The figures below are from ``make model_records`` on 2026-12-23 on the sources of commit d07ef73 (the redrawn core and the retuned match, with the cubic term fitted at -45 dBm), with the bypass leaf present and off, and the parameters taken from the extracted core at each corner.

.. list-table:: Gain and NF over 20-35 GHz, largest gap between model and transistors
   :header-rows: 1

   * - corner
     - gain
     - NF
   * - tt
     - 0.10 dB
     - 0.19 dB
   * - ss_cold
     - 0.12 dB
     - 0.13 dB
   * - ss_hot
     - 0.17 dB
     - 0.24 dB
   * - ff_cold
     - 0.06 dB
     - 0.14 dB
   * - ff_hot_high_wcs
     - 0.08 dB
     - 0.31 dB

.. list-table:: Model IIP3 at -45 dBm a tone, with the products' slope to -40 dBm in dB per dB (dBm)
   :header-rows: 1

   * - GHz
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot_high_wcs
   * - 24.25
     - -15.36 (2.87)
     - -14.17 (2.95)
     - -11.40 (2.94)
     - -19.95 (2.55)
     - -15.44 (2.86)
   * - 25.5
     - -15.21 (2.91)
     - -12.98 (2.98)
     - -10.40 (2.91)
     - -19.70 (2.57)
     - -15.22 (2.88)
   * - 27
     - -13.02 (2.95)
     - -10.43 (3.00)
     - -7.94 (2.88)
     - -18.53 (2.76)
     - -13.57 (2.93)
   * - 28.25
     - -10.74 (2.96)
     - -8.36 (2.98)
     - -5.97 (2.81)
     - -16.29 (2.86)
     - -11.23 (2.95)
   * - 29.5
     - -8.51 (2.99)
     - -6.32 (3.00)
     - -3.83 (2.81)
     - -13.91 (2.92)
     - -8.87 (2.97)

The IIP3 is lowest in the lower half of the band, where the load gives the most gain, and at ff_cold. At ff_cold below 26 GHz the products rise by only 2.55 and 2.57 dB per dB between -45 and -40 dBm, so the mixer's pair leaves its cubic region there already and the figures of -19.95 and -19.70 dBm are not intercepts of the cubic lines. Every IIP3 at the lower band edge misses -10 dBm, and only ss_hot meets it at 27 GHz.

With the cubic term fitted at -45 dBm, the model's gain compression at large signals has no meaning: a3 is small and of either sign, and the model has no clipping. The records' P1dB came to -2.9 dBm (ff_cold, 24.25 GHz) to above +10 dBm, at differential output swings of 1.5 to 7.6 V peak, as much as or more than the pair (about 1.0 to 1.4 V of VCE) can carry, and several runs stopped before the gain dropped by 1 dB. The model gives no P1dB. A transistor compression sweep and a transistor IIP3 over the band have not been run.
