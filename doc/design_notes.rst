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

Driver
------

**Inverter devices at the 1.32 V limit.** With the inverter fed straight from the header, a drive
3 dB past compression clipped out from rail to rail, so the inverter NMOS and PMOS each held the
whole 1.32 V rail. The power bench read 1.3215 V on the inverter NMOS at tt with both rails at
their maximum (signoff sim power, schematic). A wider header did not help, because out peaks when
the inverter draws almost no current. The inverter now runs from its own rail vdrv behind a 24 ohm
rppd and 20 pF of cap_cmim, which drop about 0.12 V at ff_hot's current. The vbp diode in pa_bias
sits behind 96 times that resistor at 1/96 of the current, so the PMOS copy keeps its ratio. The
same run then read 1.235 V (inverter PMOS) with P1dB at 12.5 dBm.
