Crossings
=========

The corners of the sign-off configuration put slow transistors with a low supply and cold, and
fast ones with a high supply and hot. Each block's shortest bench ran once more at the
crossings that the specification's ranges allow, with ``make crossings`` (configuration
``crossings/crossings.toml``, kept outside ``signoff/`` so that CI does not run it). The front end
is simulated from its extracted layout, every other block from its schematic. The figures below
come from that run, made after OTA1's input-pair bodies moved to the tail and the VCMI
follower's current was raised.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDDA
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high_supply
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_low_passives
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_high_passives
     - ff
     - 1.98 V
     - 125 C
     - high

Results
-------

Rows that the crossings miss are marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - Figure (bound)
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_low_passives
     - ff_high_passives
   * - Bias start-up, us (at most 20)
     - 10.30
     - 5.65
     - 8.93
     - 5.85
   * - Delta-VBE against (kT/q) ln 5, % (within 5)
     - 1.55
     - 4.19
     - 1.78
     - 3.45
   * - Largest trim step at 30 C, C (at most 0.2)
     - 0.192
     - 0.178
     - 0.175
     - 0.194
   * - Trim rise to code 0, C (at least 2.5)
     - 2.82
     - 2.55
     - 2.49 *
     - 2.87
   * - Trim fall to code 31, C (at least 2.5)
     - 2.20 *
     - 1.48 *
     - 1.14 *
     - 2.27 *
   * - OTA1 phase margin, integrating, deg (at least 60)
     - 91.5
     - 86.8
     - 97.1
     - 90.4
   * - OTA1 phase margin, holding, deg (at least 60)
     - 63.2
     - 65.7
     - 64.4
     - 63.9
   * - OTA1 common-mode margin, deg (at least 45)
     - 89.1
     - 90.7
     - 89.7
     - 89.8
   * - OTA1 DC gain over +/- 0.5 V, dB (at least 75)
     - 78.2
     - 62.3 *
     - 78.2
     - 76.1
   * - OTA1 GBW, MHz (plan 10)
     - 7.27
     - 20.98
     - 13.04
     - 13.43
   * - OTA2 phase margin, integrating / holding, deg (at least 60)
     - 66.5 / 61.8
     - 68.6 / 65.4
     - 68.3 / 64.3
     - 67.6 / 63.3
   * - OTA2 common-mode margin, deg (at least 45)
     - 87.9
     - 90.9
     - 89.3
     - 89.2
   * - Comparator trip point, mV (within 30)
     - -0.012
     - 0.012
     - 0.012
     - 0.012

The ratio bench ran at ss_cold with the highest trim code, where Q2's units have the least
headroom (design review R11). Over 30 mismatch samples the 1:5 ratio error stays within -0.40 and
+0.43 % at 3 sigma, inside the 1.0 % row.

What the crossings show
-----------------------

- OTA1 loses gain at ff, 125 C and 1.62 V (62.3 dB), where the fast devices at twice the bias
  current leave the folding sinks too little drain voltage at the low supply. The integrator
  leak that this gives is not yet checked in a conversion there.
- OTA1's hold margin is 63.2 deg or more at every crossing.
- The trim falls less than 2.5 C at every crossing, as at the sign-off corners (high injection in
  Q2 and the units' gate drive), and rises 0.01 C short at ss with low passives.

None of these blocks is mended yet. The misses are listed in ``signoff/pending`` under
``crossings``. The clock generator, the switch drivers and the integrators have no row at the
crossings, so their shortest bench (``settling``) was not run there.
