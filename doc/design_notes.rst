Design notes
============

Each note is a design failure met while building the amplifier, with its cause and the fix that
now stands. Figures name the run that made them. Runs marked "scratch" were ngspice decks outside
the project's benches, with the same kit models and options, and are not kept.

Stack
-----

**Stack saturated at 7.5 dBm with ideal drive.** The first stack had 360 um devices, 0.49 pF on g2,
0.15 pF on g3 and a 27 ohm load line. Driven by an ideal source on g1 at tt, it saturated at
7.5 dBm with 18% drain efficiency (scratch sweep, schematic). The Fourier amplitudes showed M1
taking almost the whole swing: 0.46 V on d1 against 0.56 V on the drain. The upper devices' source
impedance is at least 1/gm, about 11 ohm at this current, which is more than a third of 27 ohm, and
the small shunts let g2 and g3 follow the drain. We widened the devices to 480 um, raised the
shunts to 2.4 pF and 0.38 pF and moved the load line to 40 ohm. The same sweep then gave 12.3 dBm
and 38% with fundamental Vds of 0.44, 0.38 and 0.42 V.

**M3 peaked at 1.36 V at 1.8 V.** With the choke as the only shunt element at the drain, the second
harmonic sees a high impedance, so M3's peak Vds was 0.28 V above its quiescent value plus its
0.42 V fundamental (scratch sweep, tt, ideal drive of 0.9 V). A 0.5 pF shunt at the drain inside
the output match, with the choke cut to 2.2 nH to resonate it, brought M3's peak to 1.15 V for
0.2 dB less output power.

Bias
----

Each of these was met in scratch runs of pa_bias with the stack and ladder as its load.

**Mirror rail 0.2 V under vddl at tt.** A 10 um hv PMOS switch was too weak for the 100 to 150 uA
that the mirror draws. It is now 80 um, which leaves 43 mV at ss_cold and the iref pin near 0.46 V.

**vbp's copy gave only 32 to 36 uA at ss_cold.** The copy first shared the reference's gate, a
0.13 um device, and lost current to DIBL at its low Vds; it also picked up g1's RF. It now has its
own 1 um diode fed by a third mirror output.

**The vbp copy held the whole rail in power-down.** With vbp pulled to vddl nothing stood between
vbp and the lv copy. An hv NMOS cascode, gated by the switched rail, now takes that voltage and cuts
the copy's leakage, so vbp ends within 0.1 mV of vddl.

**g1's average fell 85 mV under drive.** RF coming back through Rb reached the reference diode,
which rectified it. A 1 pF cap_cmim on the reference node leaves 0.7 mV.

**Mirror output at 1.27 V on the enable edge (ff_cold).** Once the reference carried 1 pF, the
switched rail jumped to vddl in under 1 ns while the reference was still at vss. The switch's gate
now takes the filtered pd, so the rail rises over about 10 ns and the peak is 1.09 V.

**M1 at 6.2 mA at ff_hot.** The stack grew from 72 to 96 fingers, and the reference's share of the
bench current was cut to 3/4.

Driver
------

**Gain of 14.6 dB at ss_hot** once the stack grew to 480 um and Cg1 to about 0.8 pF. A wider header,
Cc of 3.5 pF, larger input blocks and Rf of 2.9 kohm brought it to 15.7 dB (sparam, schematic).

**g1 clipped early on the upper side.** With a 64 um inverter NMOS, out sat at 0.72 V. The NMOS is
now 96 um.

**Inverter PMOS over budget in power-down under drive.** With the input clamp on the feedback node,
the PMOS's own input cap still carried the drive to its gate, and its \|Vgd\| reached 1.4 to 1.6 V.
The clamp now shorts rfin, and a 300 kohm pull-up from vdrv lifts out to about 0.16 V, which keeps
the PMOS's \|Vgd\| near 1.14 V.

**Loop gain with the wrong sign.** The first loop script took both injection currents into the
node, so a passive network gave a non-zero loop gain. Both currents are now taken along the wire,
and a passive-network test guards it.

**Inverter devices at the 1.32 V limit.** With the inverter fed straight from the header, a drive
3 dB past compression clipped out from rail to rail, so the inverter NMOS and PMOS each held the
whole 1.32 V rail. The power bench read 1.3215 V on the inverter NMOS at tt with both rails at
their maximum (signoff sim power, schematic). A wider header did not help, because out peaks when
the inverter draws almost no current. The inverter now runs from its own rail vdrv behind a 24 ohm
rppd and 20 pF of cap_cmim, which drop about 0.12 V at ff_hot's current. The vbp diode in pa_bias
sits behind 96 times that resistor at 1/96 of the current, so the PMOS copy keeps its ratio. The
same run then read 1.235 V (inverter PMOS) with P1dB at 12.5 dBm.

Testbenches
-----------

**S-parameters were not saved.** A ``save none`` line removed the S vectors from the sp analysis. The
line is gone.

**The stress level could not come back into the deck.** ngspice's ``source`` of a command file
replaced the circuit, so the sweep script now hands the drive back as an ASCII rawfile that the
deck reads with ``load``.

**A stress vector overwrote the load node.** stress.inc named a vector ``out``, the same as the load
node. The driver's vectors are now drv_*.

**A power run took 7 minutes.** The first sweep had 18 steps of 450 cycles. It now has 11 steps of
300 cycles, backed by the recorded comparison in doc/step_compare.txt (P1dB within 0.04 dB and
the stress within 0.3 mV of 1500-cycle steps at tt, made with C3 at 0.38 pF).

**The function bench's bias had not settled.** With the tone at 300 ns vbp was still moving, since
it settles through the PMOS input cap and its 20 kohm bias resistor (about 115 ns). The tone now
starts at 800 ns.

**The power-down current was still falling at the end of the run.** Read 400 ns after the edge it
moved by 0.17 uA over the last 41 ns. The drive now stays on for 1 us after the edge, and the edge
moved to 400 ns, two time constants of g2.

Open: P1dB at the slow corners
------------------------------

**P1dB of 6.0 dBm at ss_hot and 7.7 dBm at ss_cold.** The first whole sign-off run of the 480 um
stack missed p1db, efficiency and function at both slow corners, and stress at ss_cold with both
rails at their maximum (M3 at 1.363 V, and 1.388 V in power-down). At ss_hot the stack's Vds
amplitudes at P1dB were only 0.28, 0.17 and 0.16 V, so the stack was not voltage-limited. The
inverter already swings from rail to rail on its 1.0 V rail, which through Cc and Cg1 gives g1
about 0.4 V, and the ideal-drive sweep of the stack alone gives 7.4 dBm at ss_hot for 0.4 V on g1.

The baseline is that first sign-off run. Each other attempt was a power run on the schematics,
with ``signoff sim signoff/appian.toml power --samples 0`` on a changed copy of the project, at the
corners whose figures it gives. The wider inverter also had a 16 ohm rail resistor and C3 at
0.29 pF, and the 7 pF Cc had C3 at 0.29 pF and Rb at 1.2 kohm. The 720 um stacks had Rb at
1.5 kohm, the 960 um stack 1.2 kohm, and the two later 720 um rows kept Cc at 5 pF.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_hot P1dB
     - ss_hot efficiency
     - Other result
   * - Baseline, 480 um, C3 0.38 pF
     - 6.0 dBm
     - 18.0%
     - ss_cold 7.7 dBm; stress at ss_cold, 1.98 V: 1.363 V
   * - Inverter 1.5 times wider
     - 5.9 dBm
     - 17.6%
     - g1's swing is set by the rail, not the current
   * - Quiescent current 1.33 times
     - 5.1 dBm
     - 16.1%
     - higher small-signal gain, so compression is reached earlier
   * - Quiescent current 2 times
     - 3.3 dBm
     - 13.2%
     - as above
   * - 50 ohm load line
     - 6.4 dBm
     - 20.5%
     - stress at ss_hot, 1.98 V: 1.326 V
   * - 50 ohm and 1.33 times the current
     - 5.5 dBm
     - 18.3%
     - stress at ss_hot, 1.98 V: 1.321 V
   * - Cc of 7 pF
     - 6.4 dBm
     - 18.8%
     - ss_cold 7.8 dBm
   * - 720 um stack, C3 0.43 pF, Cc 5 pF
     - 8.2 dBm
     - 23.0%
     - ss_cold 9.4 dBm; stress 1.327 V (ss_cold) and 1.325 V (ff_cold), 1.98 V
   * - 720 um stack, C3 0.34 pF
     -  
     -  
     - ss_cold 9.0 dBm; stress 1.359 V at ff_cold (M2)
   * - 720 um stack, C3 0.38 pF
     -  
     -  
     - ss_cold 9.2 dBm; stress 1.342 V at ff_cold (M2)
   * - 960 um stack, C3 0.6 pF, Cc 6.5 pF
     - 9.15 dBm
     - 24.96%
     - ss_cold 10.1 dBm; stress 1.357 V at ss_cold, 1.98 V


A wider stack gives g1's limited swing more current and reaches 9 dBm at the slow corners, but at
1.98 V the same stack saturates harder, and whichever of M2 and M3 takes the larger share passes
1.32 V. We kept the 480 um stack, which holds every device under the limit, and cut C3 to 0.29 pF,
which brought M3 at ss_cold and 1.98 V to 1.293 V (1.315 V in power-down). In the whole sign-off
run of that design P1dB is 5.8 dBm at ss_hot and 7.4 dBm at ss_cold, and the slow-corner rows stay
open in signoff/pending. The way forward is more swing on g1 at 1.08 V without more at 1.32 V, for
example a drive that falls with the rail, or a stack whose swing split follows the supply.
