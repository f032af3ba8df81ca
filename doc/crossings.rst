Corner crossings
================

The four corners of the configuration pair slow transistors with slow passives and fast with fast. We ran the shortest bench of each block once at the crossings that the specification's ranges also allow, with ``make crossings`` on 2026-12-22. Every figure below is from the schematic (the core was not drawn yet), with the circuit as it stood after the margin changes of doc/failures.rst, before the core was drawn and C_in went from 170 to 145 fF for its wiring. The crossings were not run again on the extracted core. The fast and hot case at the high supply with wcs passives has since become a corner of the project's own configuration, so CI runs it.

.. list-table:: Crossings
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
   * - ss_cold_bcs
     - ss, 1.35 V, -40 C, bcs
   * - ff_hot_low
     - ff, 1.35 V, 85 C, typical
   * - ff_hot_low_wcs
     - ff, 1.35 V, 85 C, wcs
   * - ff_hot_high_wcs
     - ff, 1.65 V, 85 C, wcs (the VCE case)
   * - ff_cold_wcs
     - ff, 1.65 V, -40 C, wcs

The logic supply follows the analog supply (1.08 V with 1.35 V, 1.32 V with 1.65 V). Fast transistors take the fast HBT corner and slow ones the slow.

Results
-------

.. list-table:: Figures at the crossings (schematic, ``make crossings``)
   :header-rows: 1

   * - crossing
     - gain (dB)
     - NF (dB)
     - S11 (dB)
     - mu, mu'
     - VCE (V)
     - code, cal error
     - CM ringing
     - V-to-I margin
   * - ss_cold_bcs
     - 16.2
     - 3.08
     - -7.87
     - 1.23, 1.08
     - 0.95
     - 29, 0.86 %
     - 0.08 %
     - 79.0 deg
   * - ff_hot_low
     - 17.5
     - 4.27
     - -9.73
     - 1.15, 1.07
     - 1.10
     - 6, 0.78 %
     - 1.03 %
     - 80.2 deg
   * - ff_hot_low_wcs
     - 16.9
     - 4.32
     - -10.69
     - 1.13, 1.07
     - 1.11
     - 5, 0.21 %
     - 1.70 %
     - 81.1 deg
   * - ff_hot_high_wcs
     - 17.3
     - 4.29
     - -10.62
     - 1.13, 1.07
     - 1.40
     - 4, 2.54 %
     - 1.47 %
     - 80.2 deg
   * - ff_cold_wcs
     - 18.6
     - 2.67
     - -8.00
     - 1.18, 1.07
     - 1.29
     - 18, 0.72 %
     - 0.59 %
     - 79.7 deg

The pd pulse of the ``top_pd`` bench restarted the search and landed the same code as ``top`` at every crossing, in 71 cycles. The mirror settled within 0.1 LSB in 1.6-2.0 ns at every crossing (``settle``), so the strobe error was 0 LSB.

The replica ratio I_core / (4 I_replica), both as emitter currents (``op_ratio``):

.. list-table::
   :header-rows: 1

   * - case
     - ratio
   * - ss_hot
     - 1.0061
   * - ff_cold
     - 1.0011
   * - tt, 1.35 V, -40 C
     - 0.9990
   * - ff, 85 C, 1.65 V, wcs
     - 1.0167
   * - ss_cold_bcs
     - 0.9977
   * - ff_cold_wcs
     - 1.0035

The ratio is highest in the VCE case because the pair sits at 1.40 V of VCE there and the diode-connected replica at about 0.9 V.

Mismatch at the hot crossing
----------------------------

Ten fixed-seed samples at ff, 85 C, 1.65 V with wcs passives gave a worst calibration error of 3.08 % (codes 3 to 5). Before the comparator's reset switches got their own fast inverter and the replica went to eight instances, the same set gave 6.96 % and 11.2 % in two samples (doc/failures.rst), so the budget did not close there. The set is now the row ``cal_mismatch_hot`` of the project's configuration.

What the crossings leave open
-----------------------------

- At ss_cold_bcs the search lands on code 29 of 31. The ten-sample set there (third command of ``make crossings``) gave codes 28 to 31 and a worst error of 3.63 %, so the budget closes, but one sample used the last code of the DAC.
- S11 at ss_cold_bcs (-7.87 dB) is 0.87 dB inside the limit, so the locked ff_cold corner (-7.20 dB) stays the worst case.
