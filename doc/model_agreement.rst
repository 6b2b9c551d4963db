.. Written by doc/plots/make_plots.py from the sign-off run of commit 29ee43f, in
   build/signoff/appian.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - Corner
     - Model P1dB (dBm)
     - Transistor P1dB (dBm)
     - Difference (dB)
     - Worst stack fit error (dB)
   * - tt
     - 12.12
     - 12.04
     - 0.08
     - 0.23
   * - ss_cold
     - 10.06
     - 9.98
     - 0.08
     - 0.23
   * - ss_hot
     - 9.55
     - 9.48
     - 0.07
     - 0.22
   * - ff_cold
     - 13.22
     - 13.00
     - 0.23
     - 0.21
   * - ff_hot
     - 13.00
     - 12.80
     - 0.20
     - 0.19
