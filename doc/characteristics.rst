.. Written by doc/plots/make_plots.py from the sign-off run in build/signoff/appian.
   The run folder records no commit. git rev-parse --short HEAD gave a79cb39 when this was written.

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
     - 9.313 (ss_hot)
     - 12.83 (ff_hot)
     - 12.11
     - extracted core
     - met
   * - ``efficiency``
     - drain efficiency at P1dB
     - min 25 %
     - 26.52 (ss_hot)
     - 33.5 (tt)
     - 33.5
     - extracted core
     - met
   * - ``efficiency_typical``
     - drain efficiency at P1dB, typical corner
     - min 35 %
     - 33.5 (tt)
     - 33.5 (tt)
     - 33.5
     - extracted core
     - stretch goal missed
   * - ``harmonic2``
     - second harmonic at the load at P1dB
     - max -30 dBc
     - -16.3 (ff_cold)
     - -14.96 (ss_hot)
     - -15.74
     - extracted core
     - stretch goal missed
   * - ``total_power``
     - power from both rails at P1dB
     - max 72 mW
     - 53.23 (tt)
     - 53.23 (tt)
     - 53.23
     - extracted core
     - met
   * - ``stress``
     - peak \|Vgs\|, \|Vgd\| and \|Vds\| of every stacked and driver device, at vdd 1.98 V and vddl 1.32 V
     - max 1.32 V
     - 1.182 (ss_hot)
     - 1.27 (ss_cold)
     - 1.185
     - extracted core
     - met
   * - ``stress_powerdown``
     - the same peak in power-down, with the input drive still applied, at vdd 1.98 V and vddl 1.32 V
     - max 1.32 V
     - 1.182 (ss_hot)
     - 1.271 (ss_cold)
     - 1.185
     - extracted core
     - met
   * - ``stress_mismatch``
     - device voltage peak for every sample of a fixed-seed mismatch run at the fast corners, at vdd 1.98 V and vddl 1.32 V
     - max 1.32 V
     - 0.9865 (ff_cold sample 19)
     - 1.228 (ff_hot sample 20)
     -
     - extracted core
     - met
   * - ``gain``
     - small-signal transducer gain at 2.44 GHz, matches included
     - min 12 dB
     - 16.64 (ss_hot)
     - 19.33 (ff_hot)
     - 18.48
     - extracted core
     - met
   * - ``rollett_k``
     - least Rollett K from 0.1 to 10 GHz, matches included
     - min 1
     - 19.46 (ff_cold)
     - 25.74 (ss_hot)
     - 21.59
     - extracted core
     - met
   * - ``rollett_delta``
     - largest \|Delta\| from 0.1 to 10 GHz, matches included
     - max 1
     - 0.98008 (ss_cold)
     - 0.98009 (ff_hot)
     - 0.98008
     - extracted core
     - met
   * - ``driver_loop``
     - least distance of the driver's loop gain from -1 (modulus margin), 10 MHz to 20 GHz
     - min 0.5
     - 0.8476 (ff_cold)
     - 0.9163 (ss_hot)
     - 0.8676
     - extracted core
     - met
   * - ``quiet``
     - output power above 100 MHz after the enable edge with no input
     - max -50 dBm
     - -167.7 (tt)
     - -145.7 (ff_cold)
     - -167.7
     - extracted core
     - met
   * - ``powerdown_current``
     - current from both rails in power-down, from the end of a transient
     - max 20 uA
     - 40.91 (ff_hot)
     - 40.91 (ff_hot)
     -
     - extracted core
     - pending (40.9 uA at ff_hot (limit 20 uA), extracted core with the other blocks on schematics: 1 us after the edge vddl still delivers 33.4 uA with the drive on and 10.5 uA with it off, and vdd 7.5 uA; the rise came with the driver rail regulator (the first cut read 10.8 uA) and its cause is not yet found)
   * - ``function_typical``
     - output power at the stated drive, enabled from power-down, whole circuit on transistors
     - min 9 dBm
     - 12.16 (tt)
     - 12.16 (tt)
     - 12.16
     - extracted core
     - met
   * - ``function``
     - output power at the stated drive, enabled from power-down, whole circuit on transistors
     - min 9 dBm
     - 9.69 (ss_hot)
     - 12.94 (ff_hot)
     - 12.16
     - extracted core
     - met
   * - ``startup``
     - rails ramp from zero with the amplifier enabled
     - max 2000 ns
     - 1028 (ff_hot)
     - 1364 (ss_hot)
     - 1167
     - extracted core
     - met
   * - ``model_p1db``
     - real-number model P1dB against the transistors at the same corner
     - max 0.5 dB
     - 0.07697 (tt)
     - 0.2354 (ff_cold)
     - 0.07697
     - model against the extracted core
     - met
   * - ``swing_ratio``
     - largest over smallest fundamental Vds amplitude of the stacked devices at P1dB
     - max 1.4
     - 1.076 (tt)
     - 1.076 (tt)
     - 1.076
     - extracted core (pa_stack run)
     - met
