.. Written by doc/plots/make_plots.py from the sign-off run in build/signoff/appian.
   The run folder records no commit. git rev-parse --short HEAD gave a79cb39 when this was written.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - Corner
     - Model P1dB (dBm)
     - Transistor P1dB (dBm)
     - Difference (dB)
     - Worst stack fit error (dB)
   * - tt
     - 12.19
     - 12.11
     - 0.08
     - 0.24
   * - ss_cold
     - 9.92
     - 9.80
     - 0.11
     - 0.23
   * - ss_hot
     - 9.39
     - 9.31
     - 0.08
     - 0.21
   * - ff_cold
     - 12.84
     - 12.61
     - 0.24
     - 0.23
   * - ff_hot
     - 13.01
     - 12.83
     - 0.19
     - 0.19
