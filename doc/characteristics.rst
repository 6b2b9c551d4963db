.. Written by doc/plots/make_plots.py from the sign-off run of commit 53e560d, in
   build/signoff/appian.

Each row of the Appian-Stack specification is listed with the values of one sign-off run.
The least and greatest values are taken over the row's corners and mismatch samples, and
the typical value is the one at tt. The stacked core is the extracted layout and the other
blocks are schematics (source: extracted core). The limits are those of
signoff/appian.limits.toml, model_p1db compares the real-number model with those transistors,
and swing_ratio comes from the drawn core's own run against signoff/pa_stack.limits.toml.
The rows after swing_ratio are the project's own rows in signoff/appian.toml. They cover the
reduced output-power range, which is selected by driving the pin low high. A row judged away
from its corner's own settings names them in its description, such as lowsel=1 for the reduced
range and flip=1 for the run that changes range under drive.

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
     - 9.183 (ss_hot)
     - 12.85 (ff_cold)
     - 11.94
     - extracted core
     - met
   * - ``efficiency``
     - drain efficiency at P1dB
     - min 25 %
     - 27.85 (ss_hot)
     - 35.06 (ff_cold)
     - 34.82
     - extracted core
     - met
   * - ``efficiency_typical``
     - drain efficiency at P1dB, typical corner
     - min 35 %
     - 34.82 (tt)
     - 34.82 (tt)
     - 34.82
     - extracted core
     - stretch goal missed
   * - ``harmonic2``
     - second harmonic at the load at P1dB
     - max -30 dBc
     - -32.79 (ff_cold)
     - -31.04 (ss_hot)
     - -32.24
     - extracted core
     - stretch goal met
   * - ``total_power``
     - power from both rails at P1dB
     - max 72 mW
     - 49.97 (tt)
     - 49.97 (tt)
     - 49.97
     - extracted core
     - met
   * - ``stress``
     - peak \|Vgs\|, \|Vgd\| and \|Vds\| of every stacked and driver device, at vdd 1.98 V and vddl 1.32 V
     - max 1.32 V
     - 1.201 (ss_hot)
     - 1.265 (ss_cold)
     - 1.223
     - extracted core
     - met
   * - ``stress_powerdown``
     - the same peak in power-down, with the input drive still applied, at vdd 1.98 V and vddl 1.32 V
     - max 1.32 V
     - 1.201 (ss_hot)
     - 1.265 (ss_cold)
     - 1.223
     - extracted core
     - met
   * - ``stress_mismatch``
     - device voltage peak for every sample of a fixed-seed mismatch run at the fast corners, at vdd 1.98 V and vddl 1.32 V
     - max 1.32 V
     - 1.221 (ff_cold sample 20)
     - 1.26 (ff_hot sample 3)
     -
     - extracted core
     - met
   * - ``gain``
     - small-signal transducer gain at 2.44 GHz, matches included
     - min 12 dB
     - 16.24 (ss_hot)
     - 19.16 (ff_cold)
     - 18.08
     - extracted core
     - met
   * - ``rollett_k``
     - least Rollett K from 0.1 to 10 GHz, matches included
     - min 1
     - 22.97 (ff_cold)
     - 31.11 (ss_hot)
     - 25.9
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
     - 0.8878 (ff_cold)
     - 0.9361 (ss_hot)
     - 0.9028
     - extracted core
     - met
   * - ``quiet``
     - output power above 100 MHz after the enable edge with no input
     - max -50 dBm
     - -137.2 (ss_hot)
     - -122.3 (ss_cold)
     - -133.7
     - extracted core
     - met
   * - ``powerdown_current``
     - current from both rails in power-down, from the end of a transient
     - max 20 uA
     - 12.55 (ff_hot)
     - 12.55 (ff_hot)
     -
     - extracted core
     - met
   * - ``function_typical``
     - output power at the stated drive, enabled from power-down, whole circuit on transistors
     - min 9 dBm
     - 11.95 (tt)
     - 11.95 (tt)
     - 11.95
     - extracted core
     - met
   * - ``function``
     - output power at the stated drive, enabled from power-down, whole circuit on transistors
     - min 9 dBm
     - 9.569 (ss_hot)
     - 12.96 (ff_cold)
     - 11.95
     - extracted core
     - met
   * - ``startup``
     - rails ramp from zero with the amplifier enabled
     - max 2000 ns
     - 1023 (ff_cold)
     - 1371 (ss_hot)
     - 1140
     - extracted core
     - met
   * - ``model_p1db``
     - real-number model P1dB against the transistors at the same corner
     - max 0.5 dB
     - 0.05989 (tt)
     - 0.3953 (ss_cold)
     - 0.05989
     - model against the extracted core
     - met
   * - ``swing_ratio``
     - largest over smallest fundamental Vds amplitude of the stacked devices at P1dB
     - max 1.4
     - 1.135 (tt)
     - 1.135 (tt)
     - 1.135
     - extracted core (pa_stack run)
     - met
   * - ``total_power_low``
     - power from both rails at 0 dBm output in the reduced range, read between the sweep's steps
     - max 14 mW
     - 13.98 (tt)
     - 13.98 (tt)
     - 13.98
     - extracted core
     - met
   * - ``p1db_low``
     - output-referred 1 dB compression point in the reduced range
     - min 3 dBm
     - 3.936 (ss_hot)
     - 5.831 (tt)
     - 5.831
     - extracted core
     - met
   * - ``p1db_low_fast``
     - output-referred 1 dB compression point in the reduced range, at vdd 1.98 V and vddl 1.32 V with flip=1
     - min 3 dBm
     - 5.147 (ff_cold)
     - 5.92 (ff_hot)
     -
     - extracted core
     - met
   * - ``gain_low``
     - small-signal transducer gain at 2.44 GHz in the reduced range, at lowsel=1
     - min 6 dB
     - 6.617 (ss_hot)
     - 10.43 (ff_hot)
     - 9.075
     - extracted core
     - met
   * - ``rollett_k_low``
     - least Rollett K from 0.1 to 10 GHz in the reduced range, at lowsel=1
     - min 1
     - 115.8 (ff_hot)
     - 148.3 (ss_hot)
     - 131
     - extracted core
     - met
   * - ``rollett_delta_low``
     - largest \|Delta\| from 0.1 to 10 GHz in the reduced range, at lowsel=1
     - max 1
     - 0.75081 (ss_cold)
     - 0.75084 (ff_hot)
     - 0.75083
     - extracted core
     - met
   * - ``driver_loop_low``
     - modulus margin of the driver's loop in the reduced range, at lowsel=1
     - min 0.5
     - 0.8631 (ff_cold)
     - 0.9354 (ss_hot)
     - 0.8936
     - extracted core
     - met
   * - ``stress_range``
     - peak \|Vgs\|, \|Vgd\| and \|Vds\| of every stacked and driver device through both changes of range and power-down from the reduced range, at vdd 1.98 V and vddl 1.32 V with flip=1
     - max 1.32 V
     - 1.261 (ff_cold)
     - 1.443 (ss_cold)
     - 1.315
     - extracted core
     - pending (the reduced range's stress drive, 1.0 to 2.5 dB over the full range's, puts 1.443 V (ss_cold) and 1.422 V (ss_hot) on the inverter PMOS XMP at 1.98 V and 1.32 V, and tt reads 1.315 V; three recorded attempts (a smaller Cc_A, 1.3 and 1.0 pF, and a lower driver rail in the reduced range) read 1.391, 1.340 and 1.437 V at ss_cold, and 1.0 pF also missed p1db_low and total_power_low (design notes, Reduced output-power range))
   * - ``range_drive_order``
     - the full range's compression at the reduced range's input P1dB, at vdd 1.98 V and vddl 1.32 V with flip=1
     - min 1 dB
     - 1.791 (ff_cold)
     - 3.057 (ss_hot)
     - 2.723
     - extracted core
     - met
   * - ``powerdown_current_low``
     - current from both rails in power-down entered from the reduced range, at lowsel=1
     - max 20 uA
     - 13.04 (ff_hot)
     - 13.04 (ff_hot)
     -
     - extracted core
     - met
   * - ``startup_low``
     - start-up with low high, at lowsel=1
     - max 2000 ns
     - 1015 (ff_cold)
     - 1359 (ss_hot)
     - 1127
     - extracted core
     - met
   * - ``model_p1db_low``
     - real-number model P1dB against the transistors at the same corner, reduced range, at lowsel=1
     - max 0.5 dB
     - 0.04872 (tt)
     - 0.09533 (ss_hot)
     - 0.04872
     - model against the extracted core
     - met
