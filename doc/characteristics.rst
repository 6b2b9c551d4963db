.. Written by doc/plots/make_plots.py from the sign-off run of commit 29ee43f, in
   build/signoff/appian.

Each row of the Appian-Stack specification is listed with the values of one sign-off run.
The least and greatest values are taken over the row's corners and mismatch samples, and
the typical value is the one at tt. The stacked core is the extracted layout and the other
blocks are schematics (source: extracted core). The limits are those of
signoff/appian.limits.toml, model_p1db compares the real-number model with those transistors,
and swing_ratio comes from the drawn core's own run against signoff/pa_stack.limits.toml.

.. list-table::
   :header-rows: 1
   :widths: 13 30 9 11 11 8 10 16

   * - Row
     - What it is
     - Limit
     - Least
     - Greatest
     - Typical (tt)
     - Source
     - Status
   * - ``p1db``
     - output-referred 1 dB compression point into 50 ohm at 2.44 GHz
     - min 9 dBm
     - 9.479 (ss_hot)
     - 13 (ff_cold)
     - 12.04
     - extracted core
     - met
   * - ``efficiency``
     - drain efficiency at P1dB
     - min 25 %
     - 28.75 (ss_hot)
     - 35.58 (ff_cold)
     - 35.17
     - extracted core
     - met
   * - ``efficiency_typical``
     - drain efficiency at P1dB, typical corner
     - min 35 %
     - 35.17 (tt)
     - 35.17 (tt)
     - 35.17
     - extracted core
     - stretch goal met
   * - ``harmonic2``
     - second harmonic at the load at P1dB
     - max -30 dBc
     - -33.17 (ff_cold)
     - -31.4 (ss_hot)
     - -32.4
     - extracted core
     - stretch goal met
   * - ``total_power``
     - power from both rails at P1dB
     - max 72 mW
     - 50.46 (tt)
     - 50.46 (tt)
     - 50.46
     - extracted core
     - met
   * - ``stress``
     - peak \|Vgs\|, \|Vgd\| and \|Vds\| of every stacked and driver device, at vdd 1.98 V and vddl 1.32 V
     - max 1.32 V
     - 1.192 (ss_hot)
     - 1.266 (ss_cold)
     - 1.23
     - extracted core
     - met
   * - ``stress_powerdown``
     - the same peak in power-down, with the input drive still applied, at vdd 1.98 V and vddl 1.32 V
     - max 1.32 V
     - 1.192 (ss_hot)
     - 1.266 (ss_cold)
     - 1.23
     - extracted core
     - met
   * - ``stress_mismatch``
     - device voltage peak for every sample of a fixed-seed mismatch run at the fast corners, at vdd 1.98 V and vddl 1.32 V
     - max 1.32 V
     - 1.223 (ff_cold sample 16)
     - 1.26 (ff_cold sample 10)
     -
     - extracted core
     - met
   * - ``gain``
     - small-signal transducer gain at 2.44 GHz, matches included
     - min 12 dB
     - 16.98 (ss_hot)
     - 19.85 (ff_cold)
     - 18.82
     - extracted core
     - met
   * - ``rollett_k``
     - least Rollett K from 0.1 to 10 GHz, matches included
     - min 1
     - 19.81 (ff_cold)
     - 26.63 (ss_hot)
     - 22.21
     - extracted core
     - met
   * - ``rollett_delta``
     - largest \|Delta\| from 0.1 to 10 GHz, matches included
     - max 1
     - 0.7509 (ss_cold)
     - 0.751 (ff_hot)
     - 0.7509
     - extracted core
     - met
   * - ``driver_loop``
     - least distance of the driver's loop gain from -1 (modulus margin), 10 MHz to 20 GHz
     - min 0.5
     - 0.8461 (ff_cold)
     - 0.9166 (ss_hot)
     - 0.8683
     - extracted core
     - met
   * - ``quiet``
     - output power above 100 MHz after the enable edge with no input
     - max -50 dBm
     - -144.9 (ss_hot)
     - -117.4 (ss_cold)
     - -129
     - extracted core
     - met
   * - ``powerdown_current``
     - current from both rails in power-down, from the end of a transient
     - max 20 uA
     - 12.46 (ff_hot)
     - 12.46 (ff_hot)
     -
     - extracted core
     - met
   * - ``function_typical``
     - output power at the stated drive, enabled from power-down, whole circuit on transistors
     - min 9 dBm
     - 12.22 (tt)
     - 12.22 (tt)
     - 12.22
     - extracted core
     - met
   * - ``function``
     - output power at the stated drive, enabled from power-down, whole circuit on transistors
     - min 9 dBm
     - 9.938 (ss_hot)
     - 13.26 (ff_cold)
     - 12.22
     - extracted core
     - met
   * - ``startup``
     - rails ramp from zero with the amplifier enabled
     - max 2000 ns
     - 1023 (ff_cold)
     - 1371 (ss_hot)
     - 1141
     - extracted core
     - met
   * - ``model_p1db``
     - real-number model P1dB against the transistors at the same corner
     - max 0.5 dB
     - 0.0741 (ss_hot)
     - 0.2281 (ff_cold)
     - 0.08144
     - model against the extracted core
     - met
   * - ``swing_ratio``
     - largest over smallest fundamental Vds amplitude of the stacked devices at P1dB
     - max 1.4
     - 1.133 (tt)
     - 1.133 (tt)
     - 1.133
     - extracted core (pa_stack run)
     - met
