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

Output match and the second harmonic
------------------------------------

The stretch rows harmonic2 (-30 dBc) and efficiency_typical (35%) were missed with the first
match, at -15.0 dBc (ss_hot) and 33.5% (tt). The output match in spice/pa_match_out.spice now
has a series LC trap near 4.9 GHz from the drain to vss and another from the load to vss. At
2.44 GHz both look capacitive and take the place of the drain and load shunt capacitance. Every
element has Q = 10 as a series resistance. For the four trap elements the Q is taken at 4.88 GHz,
where they work, and for every other element at 2.44 GHz as before. Three attempts were made and
the third was kept. Each was judged in signoff sim power, sparam and loop (pa_stack extracted,
other blocks schematic, no mismatch), and screened first in scratch copies of the power deck.

**The old match raised H2 on its way to the load.** Near P1dB at tt the drain carried 0.154 V of
second harmonic against 1.196 V of fundamental (-17.8 dBc), while the load saw -15.6 dBc. An AC run
of the match alone (scratch) showed why. At 4.88 GHz the choke and the 0.5 pF drain shunt are
close to their parallel resonance (4.80 GHz), and the series L with the load's shunt C close to
their series resonance (5.08 GHz), so the harmonic current flowed into the load. The drain saw
15.4+j4.2 ohm there.

**Attempt 1: traps at the drain and the load, load line kept.** The 2.2 nH choke stayed, a drain
trap (1.985 nH, 0.555 pF) was added with CD at 0.771 pF, and the load's shunt C became a trap
(1.931 nH, 0.46 pF), with LS at 1.64 nH and the 10 pF DC block. H2 fell to -32.2 dBc, but the trap
losses took P1dB at ss_hot to 9.16 dBm, under the 9.31 dBm of the old match.

**Attempt 2: 3.0 nH choke and a load line about 13% higher.** A larger choke circulates less RF
current, and a smaller shunt C at the load raises the load line (CD 0.558 pF, traps 2.554 nH with
0.423 pF and 3.263 nH with 0.315 pF, LS 1.876 nH, 0.15 pF at the load). In scratch scans each ohm
of load line added 0.033 dB of P1dB at ss_hot and about 19 mV on M3 at ss_cold with 1.98 V. Every
binding row held its budget at the five corners, but efficiency at tt stayed at 34.0%.

**Attempt 3: 100 pF DC block and 3.4 nH choke (kept).** The 10 pF block and the extra LS that
cancelled its reactance cost about 2.5 points of the match's efficiency in a linear model. With a
100 pF block LS shrinks to 1.52 nH. The traps (2.853 nH with 0.366 pF at the drain, 2.456 nH with
0.427 pF at the load, no separate C at the load) hold attempt 2's drain impedances. With the
3.0 nH choke M3 at ss_cold and 1.98 V reached 1.283 V (scratch). The 3.4 nH choke's 5.2 ohm drops
the drain about 45 mV further at P1dB and took M3 to 1.247 V.

.. list-table:: signoff sim power and sparam, --samples 0, pa_stack extracted. vstress_v runs at
   1.98 V and 1.32 V. The old match's figures are those of the same runs before any change.
   :header-rows: 1

   * - Match
     - p1db_dbm tt / ss_hot
     - eff_pct tt / ss_hot
     - h2_dbc tt / ss_hot
     - ptotal_mw tt
     - vstress_v tt / ss_hot
     - gain_db tt / ss_hot
   * - old
     - 12.11 / 9.31
     - 33.50 / 26.52
     - -15.74 / -14.96
     - 53.23
     - 1.185 / 1.182
     - 18.48 / 16.64
   * - attempt 1
     - 11.94 / 9.16
     - 32.38 / 25.69
     - -32.18 / -31.50
     - 52.94
     - 1.207 / 1.227
     - 18.36 / 16.52
   * - attempt 2
     - 11.93 / 9.34
     - 34.02 / 27.66
     - -32.30 / -31.35
     - 50.58
     - 1.220 / 1.208
     - 18.84 / 17.00
   * - attempt 3
     - 12.05 / 9.49
     - 35.20 / 28.73
     - -32.40 / -31.42
     - 50.30
     - 1.222 / 1.192
     - 19.03 / 17.19

At the other corners attempt 3 gave P1dB of 9.91, 12.56 and 12.73 dBm (ss_cold, ff_cold,
ff_hot), stress up to 1.2475 V (M2 at ff_hot), gain of at least 17.19 dB, K of at least 19.26,
|Delta| of at most 0.751 and a loop margin of at least 0.847. These runs had the power-down
circuit of the first cut, and the final figures are in the README.

The two rows stay close to their limits, and the Q convention decides them. With the trap
elements' Q taken at 2.44 GHz (22.2 and 19.0 ohm of trap resistance instead of 17.7 and 15.2 ohm),
attempt 3 gave 34.1% at tt and -29.5 and -28.6 dBc at tt and ss_hot, so both rows would be missed
(signoff sim power at tt and ss_hot, scratch copy). A deeper notch needs traps of lower
reactance, which load the fundamental harder, and in the linear model each further 3 dB of notch
cost about 3 points of the match's efficiency. The efficiency is limited by the match's own loss
(it delivers about 77% of the drain's fundamental power, the choke taking 7.2%, LS 4.7%, the traps
8% and CD 2.9%) and by the load line, which M3 at ss_cold with 1.98 V caps. Part of M3's margin
comes from the choke's DC drop, which exists because the fixture gives the choke its RF
resistance at DC as well. A choke of twice the Q (2.6 ohm) in a scratch copy of 00a868d, run
with signoff sim power at 1.98 V and 1.32 V at the five corners, put M3 at 1.383 V at ss_cold and
the other corners at 1.253 to 1.267 V, so the stress rows hold only with the fixture's loss.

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
the inverter draws almost no current. The inverter was then given its own rail vdrv behind a
24 ohm rppd and 20 pF of cap_cmim, which dropped about 0.12 V at ff_hot's current, and the same run
read 1.235 V (inverter PMOS) with P1dB at 12.5 dBm. The regulated rail described under the slow
corners has since replaced the resistor, and the vbp diode now sits on vdrv itself.

Testbenches
-----------

**S-parameters were not saved.** A ``save none`` line removed the S vectors from the sp analysis. The
line is gone.

**The stress level could not come back into the deck.** ngspice's ``source`` of a command file
replaced the circuit, so the sweep script now hands the drive back as an ASCII rawfile that the
deck reads with ``load``.

**A stress vector overwrote the load node.** stress.inc named a vector ``out``, the same as the load
node. The driver's vectors are now drv_*.

**A power run took 7 minutes.** The first sweep had 18 steps of 450 cycles. It was cut to 11 steps
of 300 cycles, and on the extracted core at tt that moved P1dB by 0.041 dB and the stress by
0.6 mV against 1500-cycle steps (make step-compare, before the changes in the next section),
although C2 of 6 pF doubled g2's time constant. Dropping the -24 dBm step to save time was tried
and undone: -13 dBm is already in gain expansion at some corners, and the two reference steps then
differed by more than 0.5 dB.

**The function bench's bias had not settled.** With the tone at 300 ns vbp was still moving, since
it settles through the PMOS input cap and its 20 kohm bias resistor (about 115 ns). The tone now
starts at 800 ns.

**The bench current sink delivered 51 to 62 uA.** Its 1 um mirror sat at Vds = Vgs on one side and
at the iref pin's 0.33 to 0.8 V on the other. A low-voltage cascode mirror now holds both sides at
the same Vds, and the startup bench prints 50.00 to 50.81 uA over the corners (sink_ua).

**The power-down current was still falling at the end of the run.** Read 400 ns after the edge it
moved by 0.17 uA over the last 41 ns. The drive now stays on for 1 us after the edge, and the edge
moved to 400 ns, two time constants of g2.

Sweep and stress run length
---------------------------

The whole sign-off took about 49 minutes on 8 cores against an aim of 30, and nearly all of it was
the 50 power runs and the 5 powerdown runs. Both benches now do less work for the same figures:

- The four steps far below compression (-30, -24, -13 and -10 dBm) last 60 cycles, and the steps
  from -8.5 dBm up still last 300. The two reference steps still agree within 0.12 dB. The -13 and
  -10 dBm steps have not settled after 60 cycles and read 0.18 to 0.41 dB less gain than before,
  but no figure reads them at the corners below, where the input P1dB falls between -7 and
  -4 dBm. Every step from -8.5 dBm up that still runs reads within 0.011 dB of its gain before.
- The sweep transient halts after every step, the deck writes that step to sweep.txt and
  measure/sweep.py looks for compression in the steps so far. The sweep ends with the step where
  the gain has fallen 1 dB, because P1dB and every figure at it are interpolated between that step
  and the one before, so the later steps were never read. At tt this leaves out the steps at -2.5,
  -1 and 2 dBm, 900 cycles at the highest drive.
- The power bench's stress run lasts 600 cycles instead of 1000. Every other peak is then within
  1 mV of its 1000-cycle value, and M1's creeps up by about 3 mV more up to 1000 cycles at tt and
  at ss_cold with 1.98 V (scratch stress runs at tt, ss_hot and ss_cold with 1.98 V, extracted
  core).

A halt places a breakpoint of its own, so it is set half way up the next step's edge, where it
cannot fall next to one of vsweep's corners. ngspice's ``delete all`` drops the saves with the old
halt, so the deck gives them again each time. With the earlier lengths, the halts and the early end
give the earlier benches' figures within 0.001 dB in P1dB, 0.005 points in efficiency and 0.1 mV
in every peak (the power_before runs of ``make step-compare`` against the runs of the earlier
benches in the table below). Against 1500-cycle steps at tt, P1dB was then 0.042 dB lower and
the stress 1.7 mV lower, much as with 300 cycles for every step. On the present design and match
(doc/step_compare.txt, commit 033ed3a) the gap at tt is 0.044 dB and 0.8 mV, and 0.025 dB and
0.3 mV with 1.98 V.

Two levers were measured and left out. The matrix solver takes little of the time: in a scratch
100-cycle stress run at ss_cold, 1.98 V, loading the matrix (evaluating the devices) took 9.9 of
11.0 s of analysis, and KLU needed 0.81 s to factor and solve against 0.71 s for Sparse 1.3. A
looser reltol moves the figures. With 1e-3 on the sweep alone, P1dB at tt fell by 0.061 dB and the
efficiency by 0.40 points, and with 3e-4 and the short reference steps by 0.028 dB and 0.16 points
(signoff sim power --corner tt, extracted, changed copies of the benches). In the stress run, M3's
peak Vds at ss_cold with 1.98 V is a spike about 30 ps wide, and reltol of 1e-3 and 3e-4 took it
from 1.2706 V to 1.2404 V and 1.2539 V (scratch). Both benches keep the project's reltol of 1e-4
and Sparse 1.3.

The figures below are from ``signoff sim signoff/appian.toml BENCH --corner CORNER --samples 0 -j 1``
with the benches of commit 537d0c7 and with the present ones, on the same extracted pa_stack
netlist. At tt and ss_hot signoff also ran the stress row's case with 1.98 V and 1.32 V, and
ss_cold, ff_cold and powerdown at ff_hot ran with ``--at vdd=1.98 --at vddl=1.32`` alone. Each
cell gives the figure before and after.

.. list-table::
   :header-rows: 1

   * - Run
     - P1dB (dBm)
     - Input P1dB (dBm)
     - Efficiency (%)
     - vstress_v (V)
     - Largest peak change
   * - power tt
     - 12.115 / 12.114
     - -5.3445 / -5.3359
     - 33.50 / 33.50
     - 1.0821 / 1.0826
     - M1, -2.7 mV
   * - power tt, 1.98 V
     - 13.094 / 13.094
     - -4.7235 / -4.7139
     - 34.29 / 34.29
     - 1.1844 / 1.1845
     - M1, -2.8 mV
   * - power ss_hot
     - 9.316 / 9.313
     - -6.2591 / -6.2512
     - 26.53 / 26.52
     - 1.0759 / 1.0763
     - M3, -0.5 mV
   * - power ss_hot, 1.98 V
     - 12.835 / 12.834
     - -4.4351 / -4.4286
     - 33.49 / 33.49
     - 1.1816 / 1.1820
     - M1, -2.7 mV
   * - power ss_cold, 1.98 V
     - 12.832 / 12.841
     - -4.7034 / -4.6796
     - 33.10 / 33.13
     - 1.2701 / 1.2704
     - M1, -2.6 mV
   * - power ff_cold, 1.98 V
     - 12.600 / 12.605
     - -5.5375 / -5.5217
     - 31.99 / 32.01
     - 1.1882 / 1.1881
     - M1, -3.0 mV
   * - powerdown ff_hot
     -
     - -5.4705 / -5.4676
     -
     - 1.2137 / 1.2137
     - none over 0.1 mV; idd_ua 40.899 / 40.906

The short reference steps lower the small-signal gain by 0.008 to 0.016 dB, which moves the input
P1dB up by 0.007 to 0.024 dB, and the efficiency moves by 0.03 points at most. The stress run's
600 cycles take up to 3.0 mV off M1's peak, which is the largest in none of these runs.

The CPU time of each signoff sim, user time from ``/usr/bin/time``, was as follows. Other
simulations shared the 8 cores, and the same scratch run took from 8.2 to 11.3 s as the load
changed, so only the runs made side by side compare closely.

.. list-table::
   :header-rows: 1

   * - Run
     - Before (s)
     - After (s)
   * - power tt alone, side by side
     - 289
     - 147
   * - power tt and tt at 1.98 V, two runs
     - 549
     - 280
   * - power ss_hot and ss_hot at 1.98 V, two runs
     - 520
     - 246
   * - power ss_cold, 1.98 V
     - 262
     - 140
   * - power ff_cold, 1.98 V
     - 277
     - 132
   * - powerdown ff_hot alone, side by side
     - 396
     - 285

A power run takes about half its former time. A powerdown run saves only its sweep's share,
because the disable run after the sweep keeps its 1800 ns, which the power-down current needs. In
doc/step_compare.txt the eight power runs took 995 s of CPU as the benches stand and 1492 s with
the earlier lengths, both ending the sweep early. Against the roughly 270 s that a power run of the
earlier benches took above, the early end gives a little more of the saving than the lengths.

The sign-off of the circuits with the reference in pa_stack took longer again, so we measured where
the time goes before changing anything. Run side by side, with scratch simulations at low priority
on the other cores, power at tt and at tt with 1.98 V took 291.9 s of CPU on the circuits of ea81a36
and 308.4 s on those of 41a474c, so the new bias costs about 6% a run. The stress run's data rows
barely moved (57499 against 58825 at 1.98 V), and at about 96 rows a cycle ngspice's error control,
not the 40-point step limit, sets the step. The model bench at tt took 231 s of CPU and 93 s of wall
time as the only sign-off run, its transistor sweep about 90 s, the three stack runs about 31 s each
and the driver run 35 s. It runs at every corner in the spec check and again in mirror_ratio_slip's
fault check, so at the tt run's cost it is about a sixth of the sign-off's CPU. A whole signoff run
of signoff/appian.toml on 41a474c's tree took 13104 s of CPU and 2604 s of wall time, 2016 s of it
in the spec check, with scratch simulations sharing the cores for part of it.

Three more levers were measured at tt (signoff sim power, extracted core, changed copies) and left
out, because each one moves the figures that the rows judge:

- trtol=20 beside reltol=1e-4 cut the data rows of the stress run by a third and the CPU time by
  28%, but P1dB fell by 0.044 dB and the efficiency by 0.24 points.
- reltol=1e-3 cut the rows to 45% and moved P1dB by 0.103 dB, more than the 0.061 dB above with
  the sweep alone.
- Holding the stress drive in the sweep's own transient, blended in over two cycles from the halt
  after the compressed step and held 300 cycles, saved about 16% of the CPU. The peaks came out
  lower than in the fresh 600-cycle run: M3 by 17.5 mV at tt and 18.6 mV at tt with 1.98 V, the
  inverter's NMOS by 32.8 mV with 1.98 V. The fresh run takes the amplifier from idle to the whole
  stress drive in two cycles, which the held drive never does, so the stress rows would have read
  less than the bench now catches. The fresh run stays.

Slow corners: the first cut
---------------------------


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
open in signoff/pending. The way forward was more swing on g1 at 1.08 V without more at 1.32 V,
which the next section describes.

Slow corners: a driver rail that stops at a target
--------------------------------------------------

**M1's knee at ss_hot, and M3 over budget at 1.98 V.** A power run of the first cut with the new
bench current sink (``signoff sim ... power --schematic --samples 0 --corner ss_hot``, scratch)
gave 6.05 dBm and 18.0% at ss_hot, with fundamental Vds of 0.29, 0.21 and 0.12 V on M1, M2 and M3.
M1 reached its knee while M3, idling at its own Vgs of about 0.7 V, had most of its headroom left.
The same runs at 1.98 V and 1.32 V put M3 at 1.295 V at ss_cold, over the 1.28 V budget. Two things
had to change together: the split had to favour M3 at 1.62 V, and the drive had to stop growing
with vddl, because any stack that reaches 9 dBm at ss_hot saturates at 1.98 V.

Each attempt below was a power run on the schematics of a changed copy of the project, with
``signoff sim signoff/appian.toml power --schematic --samples 0`` at ss_hot and ss_cold with
their own rails and at the named corners with 1.98 V and 1.32 V. All of them have the 720 um
stack, Cc of 5 pF and Rb of 1.5 kohm unless the row says otherwise. The rows marked ideal held
the bias and driver rail at min(vddl, 1.08 V) with an ideal source, as a bound on what a rail that
stops growing can do; no such source is in the design.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_hot P1dB, efficiency
     - Stress at 1.98/1.32 V
     - Other result
   * - 1: C2 3.6 pF, C3 0.6 pF, driver on vddl
     - 8.89 dBm, 25.1%
     - 1.450 V ss_cold (M3), 1.338 V ff_cold (M3)
     - the split at ss_hot became 0.31, 0.24 and 0.31 V
   * - 1 with the rail held at 1.08 V (ideal)
     - 8.89 dBm, 25.1%
     - 1.351 V ss_cold (M3), 1.228 V ff_cold
     - a rail that stops growing is needed but not enough at ss_cold
   * - C2 5 pF, C3 0.5 pF, rail at 1.08 V (ideal)
     - 8.76 dBm, 24.7%
     - 1.290 V ss_cold (M3), 1.291 V ff_cold (M2)
     -
   * - C2 5 pF, C3 0.6 pF, rail at 1.08 V (ideal)
     - 9.05 dBm, 25.7%
     - 1.356 V ss_cold (M3)
     -
   * - 2: two thirds of the quiescent current, C2 4.4 pF, C3 0.43 pF, rail at 1.08 V (ideal)
     - 9.02 dBm, 25.4%
     - stack 1.262 V, inverter PMOS 1.334 V at ss_cold
     - less gain means more input drive at 3 dB past compression, which reaches the inverter
       PMOS's gate through its input block
   * - 480 um, two thirds of the current, C2 4 pF, C3 0.6 pF, driver on vddl
     - 7.18 dBm
     - inverter PMOS 1.396 V at ss_cold
     -
   * - 3: the header as the pass device of a regulated rail, error amplifier against
       25 uA into rppd and rsil, C2 5 pF, C3 0.5 pF
     - 9.42 dBm, 27.0%
     - 1.301 V ss_cold (M3), 1.285 V ff_hot (M2), 1.217 V ff_cold
     - ss_cold 9.75 dBm; the amplifier's output ran into its ceiling at ff, so the rail sat
       about 0.1 V over its target there
   * - 3 with more amplifier gain and a 220 um header
     - 9.33 dBm, 26.7%
     - 1.260 V ss_cold, 1.241 V ff_hot, 1.093 V ff_cold
     - ss_cold 8.87 dBm and ff_cold 8.54 dBm: a resistor reference moves 10% with the res
       corner, which the slow and fast cold corners cannot share
   * - 4: target from a diode at the inverter NMOS's density plus a PTAT drop, rppd PTAT
       resistor
     - 9.23 dBm, 26.3%
     - 1.269 V ff_hot (M2), 1.259 V ss_cold (M3)
     - every row met, with ss_cold at 9.08 dBm and 25.7%
   * - 4 with the replica four times larger and a lower target
     - 9.29 dBm, 26.5%
     - 1.256 V ss_cold, 1.245 V ff_hot
     - ff_cold efficiency 22.8% with its rail at 0.82 V
   * - 4 with a fifth rhigh and three tenths rsil in the PTAT resistor
     - 9.20 dBm, 26.2%
     - 1.266 V ss_cold (M3), 1.258 V ff_hot (M2)
     - ss_cold 9.46 dBm, ff_cold 11.92 dBm and 29.4%

The headroom that the inverter keeps above its own bias (vdrv less XMN's Vgs) sets the drive. The
rows above gave about 0.24 V as the most that ss_cold tolerates at 1.32 V (M3 at 1.275 V) and
about 0.22 V as the least that ff_cold needs for 9 dBm and 25% at its own rails, while ss_hot
wants 0.36 V. A target of the form Vgs(replica) + I_ptat R, with I_ptat from a beta multiplier,
gives that: the replica follows XMN's Vgs over process and temperature, and the PTAT drop grows
by about half from -40 C to 85 C, so the rail drops out at vddl at ss_hot and stays near 0.95 V at
ss_cold whatever vddl does. rhigh in the PTAT resistor tilts the drop about 6% towards the fast
corners, rsil takes some of the temperature slope back, and the ratio to the string's rppd keeps
the res corner out of it otherwise.

**The extracted core lost 0.7 dB at the slow corners.** The last row above, run again with
pa_stack taken from its layout (``signoff sim signoff/appian.toml power --samples 0``, extracted,
scratch), gave 8.71 dBm and 24.4% at ss_hot and 9.03 dBm and 25.5% at ss_cold. The small-signal
gain fell by about 1 dB and the split moved towards M1 (0.32, 0.28 and 0.25 V at ss_hot). Stress
at 1.98 V fell as well, to 1.203 V at ss_cold. The extraction adds about 125 fF across each
device from its interleaved source and drain metal, and the per-finger devices carry more gate
capacitance than the schematic's multi-finger ones, so less of the inverter's swing reaches g1.
The stress margin paid for more drive:

.. list-table::
   :header-rows: 1

   * - Extracted core with
     - ss_hot P1dB, efficiency
     - ss_cold P1dB
     - Stress at 1.98/1.32 V
   * - 400 um header, Cc 7 pF, Rb 1.2 kohm, C2 5 pF, C3 0.5 pF
     - 9.12 dBm, 25.8%
     - 9.58 dBm
     - 1.236 V ss_cold, 1.219 V ff_hot
   * - the same with C2 6 pF, C3 0.6 pF
     - 9.45 dBm, 27.1%
     - 9.98 dBm
     - 1.300 V ss_cold (M3)
   * - the same with C2 6 pF, C3 0.6 pF and Cc 8 pF
     - 9.51 dBm, 27.3%
     - 10.04 dBm
     - 1.306 V ss_cold (M3)
   * - the same with C2 6 pF, C3 0.5 pF
     - 9.16 dBm, 25.9%
     -
     - 1.237 V ss_cold, 1.229 V ff_hot

The design takes C2 of 6 pF and C3 of 0.54 pF (19 um), between the last two rows; its figures
are in the README.

Driver rail regulator
---------------------

Each of these was met in startup and powerdown runs of the whole amplifier, schematic, at all five
corners (scratch copies).

**The string drew 17 to 40 uA in power-down.** The keeper still holds vdrv near vddl less a
threshold, so the string from vdrv conducted. A switch now opens it, gated by the switched rail.

**The header's gate at 1.30 V in power-down (ss_hot and ff_hot).** With the string switch on pd,
the comparator saw no string current while the PTAT copy was still alive, and pulled hg to vss for
a few tens of ns. The switch now follows the switched rail, which falls with the PTAT current.

**Power-down current of 41 uA at ff_hot with the drive on.** The powerdown bench read 40.9 uA 1 us
after the edge (33.4 uA of it from vddl) against 10.8 uA in the first cut, while the model bench's
run that starts in power-down read about 13 uA. A review run at ff_hot with ammeters in a scratch
copy found XNS, the comparator's 120 um pull-down, still leaking about 1.3 uA with nb1 at vss. A
scratch copy of the powerdown run at the same drive, with node dumps, showed the rest of the path.
hg settled near 0.97 V against XRH's 300 kohm, so the 400 um header kept 0.35 V of gate drive.
vdrv came back up to 1.318 V, while the inverter's PMOS, whose
gate follows vbp through 234 kohm and XCP, stayed on for over 1 us and carried the current into
XMN. Two earlier attempts (moving the comparator's mirror to vddl, a 3 Mohm pull-down on hg) did
not touch that path. XNW now cuts XNS off hg, XHU pulls hg to vddl, and XVS ties vbp to vdrv,
all three gated by the switched rail. In the same scratch run hg reached 1.316 V 50 ns after the
edge and the current 1 us after it fell to 12.6 uA (7.6 uA from vdd, 5.0 uA from vddl). The
powerdown bench now prints hg and vdrv over its window (hg_v, vdrv_v), so a later regression
shows its cause.

.. list-table:: signoff sim powerdown at the five corners on ea81a36, no mismatch, currents in uA
   1 us after the edge and voltages in V over the same window (pa_stack extracted, other blocks
   schematic)
   :header-rows: 1

   * - Corner and rails
     - idd_ua (drive on)
     - idd_off_ua
     - hg_v
     - vdrv_v
     - vstress_v
   * - tt, own rails
     - 8.0
     - 7.3
     - 1.200
     - 0.699
     - 1.095
   * - ss_cold, own rails
     - 6.5
     - 5.8
     - 1.080
     - 0.494
     - 1.062
   * - ss_hot, own rails
     - 6.5
     - 5.9
     - 1.080
     - 0.574
     - 1.058
   * - ff_cold (1.98/1.32 V)
     - 9.4
     - 8.8
     - 1.320
     - 0.825
     - 1.229
   * - ff_hot (1.98/1.32 V)
     - 12.6
     - 11.8
     - 1.320
     - 0.880
     - 1.247
   * - tt at 1.98/1.32 V
     - 9.0
     - 8.2
     - 1.320
     - 0.804
     - 1.222
   * - ss_cold at 1.98/1.32 V
     - 8.9
     - 7.7
     - 1.320
     - 0.701
     - 1.248
   * - ss_hot at 1.98/1.32 V
     - 8.5
     - 7.6
     - 1.320
     - 0.778
     - 1.192

**The first power-down switch cost 0.14 to 0.38 dB of P1dB.** XNW first sat under XNS's source,
10 um wide. A whole sign-off run of that version (signoff run signoff/appian.toml, -j 5) met every
row, but P1dB fell from 12.11 to 11.97 dBm at tt and from 12.60 to 12.23 dBm at ff_cold, and
efficiency at tt from 33.5 to 32.9%. Operating points of scratch copies, each without one of the
three new devices, put all of it on XNW: XNS runs in weak inversion (nb1 near 0.21 V), so the 1.4
mV under its source took about 4% off its current and the regulator settled 23 mV lower (vdrv
1.016 V against 1.039 V at tt). On XNS's drain side and 80 um wide, XNW leaves vdrv within 0.7 mV
at tt and 1.4 mV at ff_cold, and sparam, loop, startup and function at the five corners gave the
earlier figures again (gain 18.47, 17.60, 16.64, 19.18 and 19.33 dB, signoff sim, no mismatch).

**Start-up of 3.7 us at ss_cold.** A 2 Mohm start-up resistor charged the beta multiplier's
large gates too slowly. A start-up device now pulls the PMOS diode down while the PTAT gate is
low, and start-up settles in 1.0 to 1.4 us.

**The rail rose 0.11 V from vddl = 1.08 V to 1.32 V.** Channel-length modulation in the beta
multiplier's NMOS pair made the PTAT current follow vddl by about 28%. NMOS cascodes that hold
XB2's drain at XB1's, and 4 um PMOS mirrors, brought the rise at ss_cold under 10 mV.

**An error amplifier with a resistor reference could not reach its target at ff.** A PMOS-input
amplifier starves at 1.08 V, which suits drop-out, but its output stops about 0.1 V under its tail
and could not lift the header's gate far enough at ff_hot. The comparator that replaced it swings
from vss to vddl.

**M3 at 1.56 V when enabled under the stress drive.** The datasheet allows the absolute maximum
drive in power-down, so pd may fall with it applied. The powerdown bench now does that: after the
undriven window it turns the drive back on, lowers pd 200 ns later and runs 700 ns more. On
6ceaffd it read 1.564 V on M3 at ss_cold and 1.419 V at tt with 1.98 V and 1.32 V (signoff sim
powerdown, pa_stack extracted), against 1.265 and 1.223 V up to the enable edge.

A scratch deck that starts in power-down with the drive on and lowers pd at 100 ns, with node
dumps, showed the cause (1.697 V on M3 at ss_cold, 1.98 V and 1.32 V, -1.68 dBm). The switched rail
came up 60 ns after the edge, but the PTAT core started only 170 ns after the edge, once XRSU had
charged the start-up device's gate. Until then the comparator saw string current and no PTAT
current, so it held hg near vddl and the header off, while the inverter, already biased from the
mirror, drew vdrv down from 0.92 to 0.43 V. The header then came on fully, vdrv overshot to 1.17 V,
out rose by about 0.5 V and lifted g1 through Cc, and with the drive on g1 peaked at 1.19 V. The
stack current reached about 90 mA averaged over a cycle, the drain rang up to 3.6 V, and M3 took
it. Earlier in the same run the rfin clamp had already let the drive through while vbp still sat at
vdrv, which put 1.33 V on XMPB. Without drive the same kick gave a pulse of 0.43 V at the load at
ff_cold and 0.44 V at ss_cold with 1.98 V.

pd_hold, made in pa_bias, now holds rfin (XMC, through XRC) and both references (XHR and XHRB,
4 um) at vss until the rail has settled. XHP charges it whenever the switched rail is down, and a
copy of the PTAT current (XHN, 24 um) ramps it down once the core runs, so the release follows the
core's start wherever that falls. pa_stack's own 2 um clamps stay on pd_rc, so the disable edge
and the drawn core are unchanged. A first attempt put those 2 um clamps on pd_hold, with XHN at
12 um. Once the mirror ran they held g1 only at 0.13 V with 1.32 V and at 0.27 to 0.41 V with
1.08 V, so the kick still reached M1 (42 mA of stack current at ss_cold, 1.62 V and 1.08 V, no
drive), and at ss_cold the output 700 ns after the edge was still 0.57 dB short. Ammeters on
pd_hold in a scratch copy showed XHN's 2.2 uA coming 0.7 uA from XCH and 1.5 uA through XRC from
pdc, so XMC's gate sets most of the ramp. Another ammeter showed XHN leaking 0.49 uA in power-down
at ff_hot. A 4 um switch under it, gated by the switched rail, took the power-down current back to
12.6 uA, but in the CI run of a7655c2 the operating points of the power, loop and range benches at
ss_cold then came only from ngspice's transient fallback. Loop runs at ss_cold, each without one of
the new devices, put that on the switch, so it was taken out and the leakage stays.

The rfin clamp has to be on the hold as well. With XRC back on pd, so that only the references
were held, the same deck put 1.383 V on XMPB at ss_cold with 1.98 V and 1.32 V, because the drive
reached the inverter while vbp still sat at vdrv. The clamp's gate now returns through pd_hold
instead of pd, which moves the range testbench's changes of range slightly. With flip=1 at 1.98 V
and 1.32 V XMP read 1.3155, 1.4427 and 1.4219 V at tt, ss_cold and ss_hot, against 1.3152,
1.4426 and 1.4216 V on 9b69c9c, and 1.3152 V at tt with XRC back on pd (signoff sim range).

.. list-table:: Scratch runs of the deck above on the built circuit, pa_stack extracted, pd falling
   at 100 ns, times in ns after the edge. The stack current is averaged over a cycle.
   :header-rows: 1

   * - Corner, vdd / vddl, drive
     - PTAT core up
     - Header on
     - g1 at 90%
     - Stack current, peak / settled (mA)
     - Peak device voltage (V)
   * - tt, 1.98 / 1.32 V, -1.5 dBm
     - 124
     - 139
     - 295
     - 31.7 / 30.9
     - 1.237 (M2)
   * - ss_cold, 1.98 / 1.32 V, -1.72 dBm
     - 169
     - 190
     - 342
     - 32.0 / 31.2
     - 1.243 (M3)
   * - ss_cold, 1.98 / 1.08 V, -1.43 dBm
     - 234
     - 260
     - 366
     - 31.7 / 30.9
     - 1.237 (M3)
   * - ss_hot, 1.98 / 1.08 V, -1.1 dBm
     - 192
     - 202
     - 354
     - 28.8 / 28.0
     - 1.211 (XMP)
   * - ff_cold, 1.98 / 1.32 V, -2.29 dBm
     - 97
     - 112
     - 243
     - 31.9 / 31.1
     - 1.256 (M2)
   * - ff_hot, 1.98 / 1.32 V, -2.21 dBm
     - 91
     - 99
     - 257
     - 30.4 / 29.7
     - 1.263 (M2)
   * - ss_cold, 1.62 / 1.08 V, no drive
     - 234
     - 261
     - 367
     - 4.9 / 4.8
     -
   * - ss_hot, 1.62 / 1.08 V, no drive
     - 192
     - 204
     - 357
     - 5.2 / 5.2
     -

Without drive the pulse at the load is now 0.05 V at ff_cold and 0.07 V at ss_cold with 1.98 V.
With drive, M2 reads up to 17 mV more after the enable edge than the settled stress run does (at
ff_hot), because g2 sags by about 50 mV as the stack current starts and recovers through the
ladder over a few hundred ns. signoff sim powerdown at ss_cold and ss_hot with 1.98 V and 1.08 V,
which the sign-off does not run, read 1.248 and 1.222 V over the whole run.

Slow corners over mismatch
--------------------------

**One chip in seven under 9 dBm at ss_cold.** make mismatch on 1fa82c0 (doc/mismatch.txt, power
at ss_cold and ss_hot with their own rails, 20 samples each, pa_stack extracted) gave P1dB from
8.81 to 10.25 dBm at ss_cold (sigma 0.45 dB, three samples under 9 dBm) and from 9.22 to 9.71 dBm
at ss_hot. The low samples have either a low driver rail (0.914 to 0.937 V against 0.981 V
nominal) or a high stack current (5.64 mA against 5.02 mA), and both cost compression. Two causes
were measured in scratch operating points of the whole amplifier (schematic blocks, ss_cold,
200 mismatch seeds, ngspice seeds 1 to 200): vdrv moved by 47.4 mV sigma and M1's idle current
by 8.3%.

**The rail's target.** XREP and XMX run in weak inversion at about 18 uA, so a few mV between
them change the string's current by several percent, and the whole 0.44 V PTAT drop with it.
Three attempts, each judged first in the same operating points:

.. list-table::
   :header-rows: 1

   * - Attempt
     - vdrv sigma, ss_cold
     - What else moved
   * - 1: string, comparator and XNS four times wider at four times the current
     - 32.9 mV
     - targets within 8 mV of the first cut, 0.2 mW more from vddl. The kit gives every instance
       its own 2 nm of L, which no width averages, so sigma stays near 25 to 30 mV even at eight
       times the width.
   * - 2: half the string's resistance moved under XREP's source, an equal resistor under XMX's
     - 11.9 mV
     - the rail rose 79 mV at tt, 168 and 206 mV at ff_cold and ff_hot, and 83 mV at ss_cold from
       vddl = 1.08 to 1.32 V, enough to break the stress rows
   * - 3: as 2, with a cascode (XCS) on XNS and the PTAT resistor of rppd and rsil alone (kept)
     - 11.4 mV
     - targets within 7 mV of the first cut at tt, ss_cold and ss_hot, 39 mV higher at ff_cold,
       17 mV at ff_hot and 37 mV at ss_cold with 1.32 V

Ammeters in the comparator (scratch) explained attempt 2. From vddl = 1.08 to 1.32 V at ss_cold
XNS passed 21% more current as hg rose from 0.38 to 0.66 V, and in the first cut XMX's own
drain-voltage dependence, which raised its share from 0.86 to 1.10 of the string's current as its
drain followed vddl, cancelled that. The same dependence gave the fast corners their lower rail.
Degeneration removes it together with the mismatch, so the cascode now takes XNS's dependence
away, and dropping the rhigh part of the PTAT resistor (which raised the fast corners' rail by
about 6%) takes most of the fast corners back. The remaining rise at 1.32 V costs stress, which
signoff sim power at 1.98 V and 1.32 V on 00a868d read as 1.2655 V at ss_cold (1.247 V in the
release run of ea81a36) and 1.2513 V at ff_hot (1.247 V), both under the 1.28 V budget.

**M1's reference.** XREF was one 5 um finger in pa_bias. It is now four fingers in pa_stack, two
at each end of M1's row with a dummy outside each, fed with three times the bench current, so
the pair's centroid is the array's and the reference shares M1's ground strap and heat. In the
same operating points M1's idle current moved by 5.5% sigma (8.3% before). The rest is mostly
the kit's per-instance L, which a merged extraction draws once for all of M1.

**The switched rail.** With three times the bench current into the reference the 80 um rail
switch dropped 0.10 V at ss_cold, which lowered the PTAT core's headroom and the rail by 12 mV.
It is 160 um now (vddl_sw 1.038 V at ss_cold).

**The drawn wiring's resistance costs P1dB at ss_hot.** The capacitance-only sign-off cannot show
it, so one power run at ss_hot was made in a scratch copy with pa_stack extracted with
resistance on vss, g1 and the drain (Magic extresist): 9.13 dBm and 27.4% efficiency, against
9.48 dBm and 28.8% capacitance-only. With every net resistive it read 8.32 dBm and 24.8%. Split
in scratch runs, vss alone cost 0.28 dB and the gate nets of M2 and M3 0.62 dB, because their
Metal1 buses (about 11 ohm end to end) are fed from one end and each finger's poly adds about
15 ohm. The vss straps on
TopMetal1 and TopMetal2 bring M1's farthest source to 0.27 ohm from the core's one ground pin
(2.04 ohm on the old Metal2 plate). The gate buses of M2 and M3 need feeds from both ends, for
which the 0.8 um between rows leaves no room as drawn, and the limit holds in the sign-off only
because its extraction carries no resistance. These runs and figures are of the layout of
00a868d. Since 41a474c TopVia2 covers the whole height of the top straps instead of the band of
the lower vias, and the resistance runs were not repeated on it.

Layout and extraction
---------------------

**Finger-by-finger extraction made each run about five times slower.** Magic extracts each of the
432 fingers as a device of its own, and a power run of the whole amplifier took 40 minutes. The
layout script now also extracts a flat netlist in which Magic merges the fingers of each device
into one instance with m = 144, with the same wiring capacitance, and both configurations name it
as the extracted netlist. A startup run gave the same figures to four digits either way.

**The planted layout fault stopped the layout build.** The script first refused an extraction
whose ports differed from the schematic's, so with g2 shorted to g3 the build failed and the
fault counted as no catch. It now writes such a netlist with the ports it found and leaves the
verdict to LVS.

**Every operating point on the extracted core came from ngspice's transient fallback.** ngspice
found the DC matrix singular at a_13880_1290# and a_13880_2560#, two nets with capacitors alone,
and gmin and source stepping both failed. The two nets are the bodies of the gate stoppers R2 and
R3 (the unsalicided poly between their contact heads, 10 by 0.8 um). The kit's Magic rules give a
resistor body wiring capacitance to the substrate, the gate bus and the pad above it, but extract
the body as a node of its own that neither terminal reaches. No drawn shape can be connected or
removed, so the layout script drops the capacitors of every rppd body from the extracted netlist
(11 capacitors, about 3.2 fF in all). The rppd model already carries the body's capacitance to the
substrate, and the rest is under 0.5 fF across a 28 ohm resistor. signoff run of
signoff/pa_stack.toml still ended SIGNOFF PASS (DRC clean, LVS matched, the layout fault caught),
swing_ratio moved from 1.0764 to 1.0758 at tt and the wiring capacitance from 575 to 572 fF, and
the sparam run at tt converged by gmin stepping with gain, K and delta unchanged to three digits
(18.478 dB, 21.59, 0.980).

**Magic writes rppd without EXTBlock.** The layout script has KLayout add layer 111/0 over each
resistor body before the GDS is written.

**The kit's cap_cmim generator stops a side at 30 um.** C2 is 63 um square, well inside the kit's
MIM rules, so the script passes wmax and lmax.

**The kit's KLayout deck does not flag Mn.e.** Its M1.e and M2.e to M5.e checks take the
separation of each metal from its own part wider than the rule's width, and KLayout finds no pair
there: run_drc.py on a test GDS of two 0.5 um Metal2 lines 0.21 um apart over 5 um reports no
violation, and the sign-off's drc check runs the same rule decks. The layout script therefore keeps
0.24 um by its own dimensions wherever a line wider than 0.39 um runs more than 1 um beside other
metal of its layer: g1's link in the vss plate's slot on M2 and ref_b's trunk under the strap's M3.
In build/pa_stack.gds a KLayout space check of 0.24 um over runs of more than 1 um finds nothing
on Metal2 to Metal5, and one of 0.22 um beside Metal1 wider than 0.3 um (M1.e) finds nothing
either.

Real-number model
-----------------

These were met while building the model's agreement bench, in scratch runs of its decks at tt
(extracted core, other blocks schematic) and then in ``signoff sim signoff/appian.toml model``.

**The stack alone compressed too early under a sine.** The first stack run drove g1 with a sine
from 50 ohm through Cc. At the same g1 fundamental the stack's gain fell much sooner than inside
the amplifier (8.2 dB against 9.0 dB at 0.5 V on g1), and the cascade put P1dB 0.44 dB under the
transistors' 12.11 dBm. The driver's own g1 waveform carries a strong second harmonic (0.08 V at
0.5 V of fundamental) and clips near 0 V, so its peaks sit lower than a sine's, and the stack's
current pulses differ. The stack run now plays back the driver run's g1 waveform (three
harmonics, from a low impedance through Cc), and the cascade came within 0.09 dB at tt.

**One gain could not serve three rails.** The stack's small-signal gain rises by about 2.7 dB a
volt of vdd, so a joint fit at 1.62, 1.8 and 1.98 V with one gain left 0.55 dB errors at the ends.
The fit now carries a gain slope, and its worst error is about 0.23 dB.

**The expansion hit its bound.** The class-AB expansion of the stack (about 1.7 dB above its
small-signal gain before it compresses) needed an expansion factor near 2.7, over the first bound
of 3 when the knee was fitted as well. The bound is now 10.

**A current law linear in the output overstated the idle current.** The first fit of the stack's
current against load amplitude put 1.4 mA too much at -30 dBm (scratch, tt). A square term was
added. In the .ci/run of 493d57c the model's vdd current still reads 0.5 to 1.15 mA high at -30
and -24 dBm, and within 0.5 mA of the transistors from -8.5 dBm up to compression (tt, ss_cold
and ff_hot compared).

**Icarus refused string-typed parameters passed down a level.** ``parameter string`` values given
to an instance's ``parameter string`` failed to bind in Icarus 13, so the model's file names are
untyped parameters.

**A model run took about 280 s at tt.** The stack runs held each step for 300 cycles and the driver
run for 80. With 150 and 60 cycles the agreement moved by 0.03 dB at most at every corner (0.077,
0.115, 0.081, 0.235 and 0.184 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 0.091,
0.127, 0.111, 0.234 and 0.195 dB in the .ci/run of bd7cdc4; signoff sim model on changed copies),
the mirror fault still read 0.79 dB at ss_cold, and a run at tt took about 200 s.

**The mirror slip moved P1dB the other way.** By hand a two-finger reference (K = 72) was expected
to lower P1dB by 1.2 to 1.7 dB at the slow corners. In the .ci/run of a79cb39 the planted fault
raised the transistors' P1dB at ss_cold from 9.80 to 10.77 dBm, because at half the idle current
the small-signal gain falls by about 4.3 dB and the stage then compresses later against it. The
model stayed at 9.97 dBm, so the row failed there by 0.79 dB. At tt, ss_hot, ff_cold and ff_hot the
difference was 0.07, 0.46, 0.32 and 0.29 dB, so the fault is caught at one corner only, with
0.29 dB of margin.

Reduced output-power range
--------------------------

The mechanism of the range pin was chosen from scratch runs of candidates at tt, ss_hot and
ff_hot, each corner at its own rails, with pa_stack extracted unless stated. Total
power at 0 dBm output is read between 2 dB sweep steps. The stress of a range is taken at the
larger of the two ranges' stress drives, each being its own input P1dB at 1.98 V and 1.32 V plus
3 dB.

**Less M1 bias and less driver current does not work.** In the reduced range a 12-finger diode
beside the reference (with an hv switch under it, source on vss) took three quarters of the
reference current, and a second copy diode beside XVD (again switched at its source) halved the
current into vbp's diode. M1 then idled at 2.0 mA instead of 6.1 mA at tt and the inverter drew
2.1 mA instead of 3.8 mA. The switches off left the full range within 0.005 dB of the present
P1dB.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Gain (dB)
     - P1dB out / in (dBm)
     - Power at 0 dBm out (mW)
     - Power at P1dB (mW)
     - Stack idle (mA)
   * - tt, full
     - 18.82
     - 12.05 / -5.72
     - 19.73
     - 50.48
     - 6.09
   * - tt, reduced
     - 9.21
     - 12.50 / +4.37
     - 15.29
     - 52.66
     - 2.01
   * - ss_hot, full
     - 16.98
     - 9.47 / -6.42
     - 16.84
     - 35.11
     - 5.41
   * - ss_hot, reduced
     - 6.99
     - 10.47 / +4.55
     - 13.72
     - 38.57
     - 1.80
   * - ff_hot, full
     - 19.75
     - 12.82 / -5.87
     - 24.42
     - 60.49
     - 7.40
   * - ff_hot, reduced
     - 10.98
     - 12.96 / +3.10
     - 17.78
     - 60.23
     - 2.56

The gain is from sparam, the rest from a sweep carried 8 to 10 dB past the first 1 dB crossing.
In the reduced range the gain first rose by 5.5 to 6.5 dB. Three attempts at tt gave 15.50 mW
(M1 at 2.27 mA, driver at about half), 15.29 mW (the table) and 14.48 mW (the copy at a quarter,
gain 6.4 dB). Two things broke it:

- The output stays as large as in the full range, because the stack's voltage swing sets P1dB, so
  every dB of gain taken off raises the input P1dB. At the reduced range's stress drive (+6.1 to
  +8.0 dBm) the inverter's input devices reached 1.71 to 2.08 V in both ranges, and M2 1.33 to
  1.40 V in the full range. The full range at its own drive reads 1.19 to 1.25 V.
- The stack's current rises with the drive to about 6.6 mA at 0 dBm out whatever its idle, so a
  third of the idle current saved only 2.7 mW there. The vdd side stayed near 11.9 mW at tt.

A range must therefore lower its own output ceiling with its gain, so that its input P1dB stays
within a few dB of the full range's, and it must save on the driver as well as on the stack.

**A truly-off segment of M1 and of the driver comes close.** M1 was split into a segment that
stays on and one whose gate is clamped to vss by an hv switch, each with its own reference pair,
Rb and Cc. The inverter was split the same way, with the off part on its own rail behind a PMOS
switch and its output held at vss by an hv switch. These runs used the schematic core, because
the drawn core has one gate bus for M1. With a quarter of M1 and 3/8 of the inverter left on:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Gain (dB)
     - P1dB out / in (dBm)
     - Power at 0 dBm out (mW)
     - Power at P1dB (mW)
     - Stack idle (mA)
   * - tt, full
     - 19.12
     - 12.23 / -5.91
     - 19.66
     - 51.1
     - 6.12
   * - tt, reduced
     - 10.36
     - 5.23 / -4.25
     - 13.68
     - 22.6
     - 1.70
   * - ss_hot, full
     - 17.46
     - 9.54 / -6.91
     - 16.69
     - 34.8
     - 5.44
   * - ss_hot, reduced
     - 8.19
     - 3.35 / -3.92
     - 12.22
     - 16.9
     - 1.50
   * - ff_hot, full
     - 20.01
     - 13.01 / -6.01
     - 24.39
     - 61.3
     - 7.41
   * - ff_hot, reduced
     - 11.62
     - 5.48 / -5.19
     - 15.53
     - 25.4
     - 2.04

The off segment stays off: its mean drain current under the stress drive was 2 to 5 uA, and its
gate peaked at 0.11 V in the sweep. Because the reduced range now compresses where its part of
the driver clips, its input P1dB lies 0.8 to 3.0 dB above the full range's at the corners'
own rails, and 0.8 to 1.2 dB at 1.98 V and 1.32 V. At 1.98 V and
1.32 V, with both ranges at the larger of their stress drives, the full range read 1.296 V (M2) at
tt, 1.268 V (M3) at ss_hot and 1.325 V (M2) at ff_hot, and the reduced range 1.195, 1.2815 and
1.139 V. The ff_hot figure misses the limit, but the same schematic core reads 1.308 V there at
the full range's own drive, against 1.251 V for the extracted core in the sign-off, so the case
must be run again on a drawn split. The split costs the full range about 0.7 dB of gain at every
corner. Two earlier attempts settled the shares. Halves of M1 and of the driver gave 14.80 mW at
0 dBm output at tt and an input P1dB 2.3 to 2.7 dB above the full range's. A third of M1 with a third of
the driver gave 13.72 mW, but its input P1dB lay 3.3 dB higher and the full range then read
1.329 V at tt with 1.98 V. The stack itself drew 12.0 and 11.7 mW at 0 dBm in these two, so the
driver's share is the lever. With halves, the off part's floating rail was pumped to -0.14 V at
+6 dBm input, so it now has a 25 kohm keeper from vdrv and its output switch is 40 um.

The segment is the mechanism chosen. Its plan was worked through once more at the worst corners
before building, and the design review's rows N1 to N11 give what had to change first, above all
the order in which the off segment is let go when the full range returns under drive.

**As built.** M1 is 40 fingers on g1 (segment A, the middle of the row) and 104 on g1b (B, 52 at
each end), each with its own reference pair fed 75 uA, its own Rb and Cc (1.94 and 5.06 pF), and
a power-down clamp. The inverter is split 3:5, A on out and B on out_b. With low high, low_f opens
XSB (B's supply), closes XOB (out_b to vss) and clamps g1b through XLB2, and low_s, a few hundred
ns later, holds g1b through XLB. 36 fingers on A were the first cut; 40 were taken because the
reduced P1dB at ss_hot would otherwise have been near 2.9 dBm extracted (review row N5). On the
schematic core at ss_hot the split costs the full range 0.22 dB of P1dB (9.709 against 9.924 dBm)
and 0.54 dB of gain, the 40-finger split's share of review row N4, which the 36-finger split put
at 0.39 dB.

**Changing range under drive.** The range testbench drives the full range at the reduced range's
stress drive, changes to the reduced range, back to the full range and to the reduced range again,
1200 cycles apart, and then powers down. The runs below were at ss_cold with 1.98 V and 1.32 V,
where the first build put the most on M3. The settled full range at that drive read 1.357 V on M3
there (schematic), so every figure above it is the change of range itself.

.. list-table::
   :header-rows: 1

   * - Attempt (schematic core, ss_cold, 1.98 V and 1.32 V)
     - Peak (V)
     - What was seen
   * - First build: XLB 20 um on low_s alone, low_f 0.5 pF, low_s 0.5 pF
     - 1.431 (M3)
     - g1b's mean rose 0.06 V over its bias 100 ns after low fell; the inverter PMOS read 1.328 V
       when low rose
   * - low_f and low_s both 2 pF
     - 1.450 (M3)
     - slower on both edges, the same overshoot
   * - low_s 3 pF
     - 1.514 (M3)
     - the slow clamp had not yet clamped when low fell again; g1b, still at its bias but undriven,
       overshot by 0.15 V as out_b came back from vss
   * - XLB 60 um on low_s with XLB2 20 um on low_f, low_f 1.1 pF, low_s 1 pF
     - 1.448 (M3)
     - the same overshoot with the release delayed further
   * - XLB 60 um on low_s with XLB2 20 um on low_f, low_f 1.1 pF, low_s 0.5 pF (built)
     - 1.356 (M3)
     - the settled full range's own peak; no overshoot left. The inverter PMOS read 1.318 V

The overshoot came from out_b's return from vss, which kicked g1b's mean up through Cc_b while the
slow clamp was half released. The built order clamps g1b as soon as B stops (XLB2 on low_f) and
lets it go only once out_b has settled (XLB on low_s). The runs are in scratch folders of the range
testbench with every node written out; the figures of the built design at every corner are those
of the CI run of 53e560d (README).

**The inverter's input swing at the reduced range's drive.** With the drawn split core at ss_cold
and 1.98 V, 1.32 V the first build's flip run read 1.452 V on the inverter PMOS (XMP) against
1.283 V on M3. The reduced range compresses where segment A's inverter clips, which at 1.98 V and
1.32 V comes 1.0 to 2.5 dB of drive later than the full range's compression (in the CI run of
53e560d), and 3 dB past that the input swing at XMP's gate reaches -0.40 to +0.94 V with vdrv at
1.015 V. At the same drive the full range reads 1.347 V and at 3 dB less 1.155 V. The reduced
range's input P1dB falls only with a higher voltage gain of A's inverter, so two attempts cut
Cc_A, which loads A's output (extracted core, scratch runs, except the built design's tt figures,
which are those of the CI run of 53e560d):

.. list-table::
   :header-rows: 1

   * - Cc_A
     - XMP peak, ss_cold 1.98 V (V)
     - Reduced input P1dB there (dBm)
     - Reduced P1dB, tt (dBm)
     - Power at 0 dBm, tt (mW)
   * - 1.94 pF (first build; the built design reads 1.443 V)
     - 1.452
     - -2.30
     - 5.83
     - 13.98
   * - 1.3 pF
     - 1.391
     - -3.23
     - not run
     - not run
   * - 1.0 pF
     - 1.340
     - -4.02
     - 3.66
     - 14.09

1.0 pF lowered the inverter's peak by 0.11 V but took the reduced P1dB at tt to 3.66 dBm, which
would leave ss_hot under 3 dBm, and the power at 0 dBm over 14 mW, and it still read over 1.32 V.
A third attempt lowered the driver rail in the reduced range instead, which should lower XMP's
Vgs at 1.32 V but not at 1.08 V, where the rail is already in drop-out: a 10 um NMOS on low_f
shorted a third of the regulator's string (XRS1). At ss_cold with 1.98 V and 1.32 V (extracted,
built clamps) XMP still read 1.437 V and the reduced input P1dB moved only to -2.33 dBm, because the
inverter clips against its own swing before the rail, and at tt the reduced P1dB fell to 5.66 dBm.
Cc_A stays at 1.94 pF with the full regulator string, and the stress row of the range is left open
(signoff/pending) with these three attempts. A remedy must keep the reduced range's input P1dB
within about 1 dB of the full range's, which the split as drawn does not, mostly because d1's
capacitance takes 2 dB of segment A's gain (below).

**Extraction costs the reduced range 2 dB of gain.** At ss_cold the reduced range's gain read
9.62 dB on the schematic core, 8.95 dB on the drawn core's devices without its wiring capacitance
and 7.68 dB with it (sparam, scratch copies). The full range lost 1.0 dB. In the reduced range
segment A's 40 fingers drive d1, which carries B's 104 drains, M2's sources and 258 fF of plate
capacitance (133 fF to vss, 125 fF to d2), against M2's source impedance at a third of the full
range's current. This also raises the reduced range's input P1dB and so its stress drive.

**The range testbench.** benches/range.sp sweeps the reduced range with the power bench's method
(it ends at the step where the gain has fallen 1 dB) over the levels of benches/range_levels.inc,
1 dB apart from -16 to -10 dBm, where the reduced range passes 0 dBm output at every corner. The
power at 0 dBm is read between the two steps around it, on the output's amplitude, because the
rails' currents of a class-AB stage rise with it. With flip = 1 the same run goes on with the
changes of range at the sweep's own stress drive. A first window 20 dB under that drive and a
second 3 dB under it read the full range's compression there (range_drive_order): 1 dB or more
means that the full range compresses first, so the reduced range's stress drive is the larger of
the two. It read 1.79 to 3.06 dB. In the CI run of 53e560d the three sweeps at the slow corners
and tt took 185 to 237 s each and the five runs with the changes of range 647 to 729 s each,
4092 s in all (68 core-minutes against the 40 budgeted). signoff started them after every other
row, so they set the end of the spec check.
