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

The cubic term ``a3`` is then fitted in the same fixture, with the same mixer load and the same two tones. At -45 dBm a tone the mixer's input pair is still in its cubic region, so each product is a phasor linear in ``a3``. Two model runs (``a3`` of 0 and 100 /V^2) give that line, and ``a3`` is the real value that brings both products nearest the transistors' in least squares. The mixer load's own products are therefore in every run and are not counted twice. They are most of the products, because the mixer's undegenerated pair puts its nonlinear base charge into the load (doc/failures.rst), so ``a3`` is small, and its sign changes with the corner. A third run at the fitted ``a3`` checks the fit, and the bench prints the gap of the worse product as ``im3_fit_error_db``.

The parameters are written to ``model.params`` in the run folder. At tt (``make model_records``, sources of commit ebd312e): gm -48.3 mS, G11 49.9 mS, C11 274 fF, R_L 9.29 ohm and L_L 0.352 nH per side (the drawn 5 ohm with the coil's 4.9 ohm of loss, and the 0.35 nH coil), ``en`` 0.45 nV/rtHz, ``iu`` 6.3 pA/rtHz. With the fit above (``signoff sim`` on 2026-12-23, same sources) a3 is -7.27 /V^2 at tt and lies between -10.9 and +6.3 /V^2 over the five corners, with the worse product within 0.25 dB of the transistors'.

Figures
-------

The bench then runs the model in the fixture of the RF benches (50 ohm port, balun, model, mixer load) and prints:

- ``gain_error_db``, the gap between the model's AC gain at 27 GHz and the transistor gain from ``transistor_gain`` (row model_gain)
- ``iip3_dbm``, from two tones at 26.5 and 27.5 GHz with a single-bin DFT over 4 ns, read at -45 dBm a tone from the worse product, and given only when the products rise 3 +- 0.3 dB per dB up to -40 dBm (row iip3). The slope is printed as ``im3_slope``.
- ``output_bias_v``, the DC level of the outputs at the mixer input, which the model uses as its output bias (row mixer_bias)
- ``band_gain_error_db``, the larger gap between the model's and the transistors' gain at 24.25 and 29.5 GHz (the project's row model_band_gain, at most 1 dB)

Because the admittances are taken at 27 GHz, ``gain_error_db`` stays near zero by construction. The row checks that the extraction and the model code agree. ``band_gain_error_db`` judges the model off that point, at the band edges, and the records below show the fit over 20-35 GHz. The ``transistor_gain`` deck sweeps its AC on the model's 0.25 GHz grid, so both gains are read at the same points.

Records
-------

``make model_records`` runs the model bench at the five corners and then, from each corner's ``model.params``, compares gain and NF over 20-35 GHz with the transistors, and runs the model for IIP3 (two tones 0.5 GHz apart) and input P1dB (1 dB steps) at five frequencies across the band. The model has no clipping, so its P1dB holds only while the output swing stays inside the supply. The table gives the output swing (differential peak) at the P1dB, and a level whose run stopped is recorded as such.

The figures below are from ``make model_records`` on 2026-12-23 on the sources of commit ebd312e (the redrawn core and the retuned match), with the bypass leaf present and off, and the parameters taken from the extracted core at each corner.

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

.. list-table:: Model IIP3 and input P1dB over the band (dBm, with the output swing at P1dB)
   :header-rows: 1

   * - GHz
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot_high_wcs
   * - 24.25
     - 0.65 / -5.2 (1.71 V)
     - 1.84 / -4.4 (1.71 V)
     - 0.66 / -5.0 (1.23 V)
     - 1.87 / -3.6 (2.59 V)
     - -0.04 / -6.4 (1.46 V)
   * - 25.5
     - 1.34 / -2.7 (2.09 V)
     - 2.79 / -2.2 (1.85 V)
     - 1.42 / -3.3 (1.31 V)
     - 1.95 / -3.5 (2.64 V)
     - 0.66 / -3.7 (1.92 V)
   * - 27
     - 1.91 / -0.6 (2.12 V)
     - 3.45 / -0.6 (1.88 V)
     - 2.27 / -2.5 (1.22 V)
     - 2.27 / -1.3 (2.88 V)
     - 1.28 / -1.4 (1.96 V)
   * - 28.25
     - 2.29 / 0.3 (2.03 V)
     - 3.86 / 0.1 (1.81 V)
     - 3.10 / -2.4 (1.10 V)
     - 2.56 / 1.7 (3.36 V)
     - 1.75 / -0.5 (1.85 V)
   * - 29.5
     - 2.68 / 0.7 (1.86 V)
     - 4.23 / 0.4 (1.68 V)
     - 4.04 / -2.4 (1.00 V)
     - 2.82 / 4.4 (3.84 V)
     - 2.27 / -0.4 (1.67 V)

The lowest IIP3 is -0.04 dBm (ff_hot_high_wcs, 24.25 GHz), against the specification's -10 dBm. Every P1dB point needs a differential output swing of 1.0 to 3.8 V peak, which is more than the collector-emitter voltage of the pair (about 1.0 to 1.4 V, the output bias less the emitter level) can carry, so the transistors will clip below these levels. The model's P1dB is an upper bound, and a transistor compression sweep has not been run. A transistor two-tone run, to check the model's IIP3 directly, has not been run either.
