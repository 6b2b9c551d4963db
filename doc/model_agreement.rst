.. Written by doc/plots/make_plots.py from the sign-off run of make release in a clean clone of
   ea81a36 (its build/signoff/appian). HEAD here was 18c9dad, which changes only documents after it.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - Corner
     - Model P1dB (dBm)
     - Transistor P1dB (dBm)
     - Difference (dB)
     - Worst stack fit error (dB)
   * - tt
     - 12.16
     - 12.04
     - 0.12
     - 0.22
   * - ss_cold
     - 10.05
     - 9.91
     - 0.14
     - 0.22
   * - ss_hot
     - 9.62
     - 9.48
     - 0.13
     - 0.20
   * - ff_cold
     - 12.87
     - 12.54
     - 0.33
     - 0.21
   * - ff_hot
     - 12.95
     - 12.72
     - 0.23
     - 0.18
