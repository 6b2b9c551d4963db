.. Written by doc/plots/make_plots.py from the sign-off run of commit 53e560d, in
   build/signoff/appian.

Each model bench run is named as in values.csv. The runs marked lowsel=1 fit and compare the
reduced output-power range, which has its own parameter set.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - Corner
     - Model P1dB (dBm)
     - Transistor P1dB (dBm)
     - Difference (dB)
     - Worst stack fit error (dB)
   * - tt
     - 12.00
     - 11.94
     - 0.06
     - 0.36
   * - ss_cold
     - 9.74
     - 9.34
     - 0.40
     - 0.36
   * - ss_hot
     - 9.38
     - 9.18
     - 0.20
     - 0.38
   * - ff_cold
     - 13.16
     - 12.85
     - 0.31
     - 0.38
   * - ff_hot
     - 12.96
     - 12.74
     - 0.22
     - 0.38
   * - tt lowsel=1
     - 5.78
     - 5.83
     - 0.05
     - 0.52
   * - ss_hot lowsel=1
     - 3.84
     - 3.93
     - 0.10
     - 0.60
   * - ff_hot lowsel=1
     - 5.97
     - 5.92
     - 0.05
     - 0.70
