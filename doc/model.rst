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
     - 27 GHz tone at -40 dBm, then at -15 dBm of available power, in one transient
     - gain change between the two levels

The cubic term ``a3`` is then fitted by a secant search so that the model, in the same fixture with the same mixer load, changes its gain between the two levels exactly as the transistors did. The mixer load's own nonlinearity is therefore in both runs and is not counted twice. At every corner the transistors expand slightly at -15 dBm (by 0.39 to 0.65 dB). At tt the model with ``a3 = 0`` expands by 0.61 dB in the same fixture against 0.55 dB for the transistors, so the expansion comes from the mixer input and the amplifier itself compresses a little (``a3`` positive).

The parameters are written to ``model.params`` in the run folder. At tt (``signoff sim signoff/pipcal_lna.toml model --corner tt``): gm -44.2 mS, G11 45.5 mS, C11 269 fF, R_L 10.05 ohm and L_L 0.424 nH per side (the drawn 5 ohm with the coil's 5.9 ohm of loss, and the 0.42 nH coil), ``en`` 0.46 nV/rtHz, ``iu`` 5.8 pA/rtHz and a3 9.5 /V^2.

Figures
-------

The bench then runs the model in the fixture of the RF benches (50 ohm port, balun, model, mixer load) and prints:

- ``gain_error_db``, the gap between the model's AC gain at 27 GHz and the transistor gain from ``transistor_gain`` (row model_gain)
- ``iip3_dbm``, from two tones of -20 dBm each at 26.75 and 27.25 GHz, with a single-bin DFT over 4 ns (row iip3)
- ``output_bias_v``, the DC level of the outputs at the mixer input, which the model uses as its output bias (row mixer_bias)

Because the admittances are taken at 27 GHz, ``gain_error_db`` stays near zero by construction. The row checks that the extraction and the model code agree. The fit over the band is shown by the records below.

Records
-------

``make model_records`` runs the model bench at the five corners and then, from each corner's ``model.params``, compares gain and NF over 20-35 GHz with the transistors, and runs the model for IIP3 (two tones 0.5 GHz apart) and input P1dB (1 dB steps) at five frequencies across the band. The model has no clipping, so its P1dB holds only while the output swing stays inside the supply. The table gives the output swing (differential peak) at the P1dB, and a level whose run stopped is recorded as such.

The figures below are from ``make model_records`` on 2026-12-22, with the parameters taken from the extracted core at each corner.

.. list-table:: Gain and NF over 20-35 GHz, largest gap between model and transistors
   :header-rows: 1

   * - corner
     - gain
     - NF
   * - tt
     - 0.10 dB
     - 0.15 dB
   * - ss_cold
     - 0.12 dB
     - 0.10 dB
   * - ss_hot
     - 0.17 dB
     - 0.19 dB
   * - ff_cold
     - 0.06 dB
     - 0.11 dB
   * - ff_hot_high_wcs
     - 0.07 dB
     - 0.25 dB

.. list-table:: Model IIP3 and input P1dB over the band (dBm, with the output swing at P1dB)
   :header-rows: 1

   * - GHz
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot_high_wcs
   * - 24.25
     - 0.45 / -4.9 (1.94 V)
     - 1.61 / -4.3 (1.76 V)
     - 0.40 / -4.8 (1.36 V)
     - 1.57 / -4.4 (2.52 V)
     - -0.31 / -5.8 (1.79 V)
   * - 25.5
     - 1.14 / -2.4 (2.09 V)
     - 2.53 / -2.0 (1.87 V)
     - 1.11 / -3.2 (1.33 V)
     - 1.74 / -3.4 (2.68 V)
     - 0.29 / -3.4 (2.02 V)
   * - 27
     - 1.64 / -0.4 (2.11 V)
     - 3.09 / -0.4 (1.91 V)
     - 1.88 / -2.4 (1.24 V)
     - 2.07 / 0.8 (3.41 V)
     - 0.80 / -1.1 (2.06 V)
   * - 28.25
     - 1.97 / 0.6 (2.05 V)
     - 3.40 / 0.4 (1.86 V)
     - 2.60 / -2.2 (1.12 V)
     - 2.34 / 3.2 (3.84 V)
     - 1.21 / 0.1 (2.04 V)
   * - 29.5
     - 2.29 / 1.0 (1.97 V)
     - 3.68 / 0.9 (1.74 V)
     - 3.41 / -2.2 (1.02 V)
     - 2.56 / 4.9 (3.80 V)
     - 1.64 / 0.5 (1.88 V)

The lowest IIP3 is -0.31 dBm (ff_hot_high_wcs, 24.25 GHz), against the specification's -10 dBm. Every P1dB point needs a differential output swing of 1.0 to 3.8 V peak, which is more than the collector-emitter voltage of the pair (about 1.1 to 1.4 V, the output bias less the emitter level) can carry, so the transistors will clip below these levels. The model's P1dB is an upper bound, and a transistor compression sweep has not been run. A transistor two-tone run, to check the model's IIP3 directly, has not been run either.
