.. Written by doc/plots/make_plots.py from the sign-off run of make release in a clean clone of
   ea81a36 (its build/signoff/appian). HEAD here was 18c9dad, which changes only documents after it.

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
     - 9.484 (ss_hot)
     - 12.72 (ff_hot)
     - 12.04
     - extracted core
     - met
   * - ``efficiency``
     - drain efficiency at P1dB
     - min 25 %
     - 28.72 (ss_hot)
     - 35.17 (tt)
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
     - -32.92 (ff_cold)
     - -31.41 (ss_hot)
     - -32.4
     - extracted core
     - stretch goal met
   * - ``total_power``
     - power from both rails at P1dB
     - max 72 mW
     - 50.27 (tt)
     - 50.27 (tt)
     - 50.27
     - extracted core
     - met
   * - ``stress``
     - peak \|Vgs\|, \|Vgd\| and \|Vds\| of every stacked and driver device, at vdd 1.98 V and vddl 1.32 V
     - max 1.32 V
     - 1.192 (ss_hot)
     - 1.247 (ff_hot)
     - 1.222
     - extracted core
     - met
   * - ``stress_powerdown``
     - the same peak in power-down, with the input drive still applied, at vdd 1.98 V and vddl 1.32 V
     - max 1.32 V
     - 1.192 (ss_hot)
     - 1.247 (ss_cold)
     - 1.222
     - extracted core
     - met
   * - ``stress_mismatch``
     - device voltage peak for every sample of a fixed-seed mismatch run at the fast corners, at vdd 1.98 V and vddl 1.32 V
     - max 1.32 V
     - 1.165 (ff_cold sample 15)
     - 1.267 (ff_cold sample 11)
     -
     - extracted core
     - met
   * - ``gain``
     - small-signal transducer gain at 2.44 GHz, matches included
     - min 12 dB
     - 17.19 (ss_hot)
     - 19.87 (ff_hot)
     - 19.02
     - extracted core
     - met
   * - ``rollett_k``
     - least Rollett K from 0.1 to 10 GHz, matches included
     - min 1
     - 19.26 (ff_hot)
     - 25.58 (ss_hot)
     - 21.41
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
     - 0.8457 (ff_cold)
     - 0.9161 (ss_hot)
     - 0.8666
     - extracted core
     - met
   * - ``quiet``
     - output power above 100 MHz after the enable edge with no input
     - max -50 dBm
     - -136.8 (ss_hot)
     - -118.4 (ss_cold)
     - -127.4
     - extracted core
     - met
   * - ``powerdown_current``
     - current from both rails in power-down, from the end of a transient
     - max 20 uA
     - 12.59 (ff_hot)
     - 12.59 (ff_hot)
     -
     - extracted core
     - met
   * - ``function_typical``
     - output power at the stated drive, enabled from power-down, whole circuit on transistors
     - min 9 dBm
     - 12.28 (tt)
     - 12.28 (tt)
     - 12.28
     - extracted core
     - met
   * - ``function``
     - output power at the stated drive, enabled from power-down, whole circuit on transistors
     - min 9 dBm
     - 9.992 (ss_hot)
     - 13.03 (ff_hot)
     - 12.28
     - extracted core
     - met
   * - ``startup``
     - rails ramp from zero with the amplifier enabled
     - max 2000 ns
     - 1031 (ff_hot)
     - 1369 (ss_hot)
     - 1164
     - extracted core
     - met
   * - ``model_p1db``
     - real-number model P1dB against the transistors at the same corner
     - max 0.5 dB
     - 0.1188 (tt)
     - 0.3332 (ff_cold)
     - 0.1188
     - model against the extracted core
     - met
   * - ``swing_ratio``
     - largest over smallest fundamental Vds amplitude of the stacked devices at P1dB
     - max 1.4
     - 1.132 (tt)
     - 1.132 (tt)
     - 1.132
     - extracted core (pa_stack run)
     - met
