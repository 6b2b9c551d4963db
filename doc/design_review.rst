Design review
=============

Appian-Stack was reviewed at each stage of its design. Before any circuit was drawn, the intended
stack, ladder, driver, bias and match and their testbenches were worked through by hand against the
sign-off limits (R1 to R15), and a second pass over the same design added S1 to S3. The first cut on
transistors was then read and run again at ss_hot and tt (D1 to D5). The regulated driver rail that
answered D1 and D2 was checked by hand arithmetic alone before it went in (V1 to V6), and the
real-number model's structure was checked the same way before the model was written (M1 to M5).
The signed-off design was run again on a clean clone, and at ff_hot with ammeters in a scratch
copy (P1 and P2). Last, the released design was run over mismatch at the slow corners and its
netlists were read with the kit's sheet resistance and capacitance (L1 to L3 and L5). The
mechanism chosen for the reduced output-power range was worked through before it was built (N1 to
N11, in their own table at the end).

The table keeps each finding that held, how the design answers it now, and the testbench or test
that covers it. "signoff run" means the whole sign-off of signoff/appian.toml, where every row is
run at each corner it names. The figures of every row are in the datasheet's Electrical
characteristics.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix or answer
     - Covered by
   * - R1
     - critical
     - At ss_cold and ss_hot, 1.62 V, a 35 ohm load line and ladder taps set at 1.8 V leave
       P1dB at the load between 3 and 9.3 dBm.
     - 480 um devices and a 40 ohm load line, chosen so M1's share of the swing stays near a
       third. The ladder's bottom is a diode at M2's current density, so M1 and M2 split equally
       at every supply (0.45 V each at ss_cold, 1.62 V).
     - power at ss_cold and ss_hot (rows p1db, efficiency); the ladder split at 1.62 and 1.98 V
       is in the design notes (scratch operating points).
   * - R2
     - major
     - An 11 nH choke with Q = 10 drops 0.3 V and burns about a fifth of the rail power.
     - The choke in pa_match_out is 3.4 nH (52 ohm at 2.44 GHz) with 5.2 ohm of series
       resistance. It is larger than the drain shunt alone needs, so less RF current circulates
       in it.
     - power at every corner (efficiency).
   * - R3
     - major
     - A self-biased inverter at 1.08 V and -40 C sits in weak inversion and loses about 7 dB.
     - Split-gate inverter: Rf biases the NMOS gate, the PMOS gate is coupled by its own
       cap_cmim and biased at vbp, a copy of the bench current.
     - sparam and power at ss_cold; loop at every corner.
   * - R4
     - minor
     - The match does not filter H2, which sits near -10 to -15 dBc.
     - The output match has two series LC traps near 4.9 GHz, one at the drain and one at the
       load. harmonic2 is met, -31.4 to -32.9 dBc over the corners in the release run of ea81a36
       (extracted core). The traps' Q = 10 is taken at 4.88 GHz, and with it taken at 2.44 GHz
       the row would read -29.5 dBc at tt (design notes, Output match and the second harmonic).
     - power at every corner (row harmonic2, h2_dbc).
   * - R5
     - minor
     - The reference sits at Vds = Vgs while M1's Vds follows the ladder, so DIBL moves the
       quiescent current.
     - The reference takes 3/4 of the bench current, which kept M1 between 3.3 and 5.6 mA over
       the corners in scratch operating points of pa_bias with the testbench's sink.
     - power at ff_cold and ff_hot, 1.98 V (stress and efficiency).
   * - R6, R12
     - critical
     - At vddl = 1.32 V the header's \|Vgs\| is the whole rail, and in power-down with the drive on
       the inverter can pull the header's drain below vss.
     - The header is the regulator's pass device (D2), so its gate sits at 0.5 to 0.75 V when
       vddl is 1.32 V. In power-down an hv NMOS grounds the driver input and a diode-connected
       NMOS keeps vdrv near vddl.
     - power and powerdown print the header's peak on its own line (vpk_header).
   * - R7
     - critical
     - A choke with 10 ohm or more of series resistance cuts the fundamental at 1.62 V to 7 to
       8 dBm.
     - As R2.
     - power at ss_cold and ss_hot.
   * - R8
     - major
     - The powerdown deck judged stress at a drive of its own choosing, the power sweep could end
       before 3 dB past compression, and short steps left the bias unsettled.
     - Both decks run the same stepped sweep, find their own input P1dB, and run one settled step
       at exactly 3 dB past it. A sweep that never compresses writes no stress level, and the run
       fails.
     - power and powerdown; tests/test_sweep.py includes a sweep that never compresses.
   * - R9
     - major
     - One instant of a current that carries RF reads anything within 30 uA of the true value.
     - idd_ua is averaged over whole RF periods at the end of the run, and printed again with the
       drive off.
     - powerdown at ff_hot; the averaging is tested on a DC current plus a sine.
   * - R10
     - major
     - Raising pd under drive kicks the drain through the choke, about 75% of it onto M3.
     - powerdown starts enabled and driven, raises pd with a real edge and takes vstress over the
       whole run. pd reaches the g1 clamp through an rppd and cap_cmim filter, so M1 turns off
       over more than 10 ns.
     - powerdown at every corner, both rails at their maximum.
   * - R11
     - critical
     - An M1 sized for ss_hot carries 36 to 45 mA at ff, saturates the stack and takes M1's \|Vgd\|
       to about 1.31 V.
     - The stress budget is taken from the saturated swing. The driver's rail is regulated (D2), so
       the drive into g1 is bounded at every corner.
     - power at ff_cold and ff_hot, 1.98 V, and the 20 mismatch samples at each.
   * - R13
     - major
     - The ladder gives g2 a time constant near 55 ns, so 100-cycle steps do not settle.
     - Steps of 300 cycles from -8.5 dBm up and 60 cycles below, backed by a recorded comparison
       against 1500-cycle steps and against 300 cycles for every step (V6).
     - make step-compare and its record.
   * - R14
     - major
     - 9.5 dBm at the load and 25% efficiency at 1.62 V allow at most 20 mA of stack current.
     - The 40 ohm load line needs less current for the same power.
     - power at the slow corners (efficiency).
   * - R15
     - minor
     - Total power and power-down current add up to more than budgeted.
     - Ladder of about 285 kohm, driver current near 4 mA at tt, power-down parts sized for leakage at
       85 C.
     - powerdown at ff_hot; power at tt (total_power).
   * - S1
     - major
     - Ladder taps at fixed fractions of vdd cannot give M1 enough Vds at 1.62 V and keep it
       under 1.32 V peak at 1.98 V.
     - The ladder's bottom returns to a diode at M2's current density, so g2 follows
       (vdd + Vgs)/2 and g3 sits one small drop under vdd.
     - power at ss_cold (p1db) and at 1.98 V (stress).
   * - S2
     - major
     - Equal peaks do not prove equal swing, and no figure measured the swing.
     - power prints each device's fundamental Vds at P1dB and their ratio (swing_ratio).
     - Row swing_ratio of signoff/pa_stack.toml (at most 1.4 at tt), met at 1.132 in the release
       run of ea81a36 on the extracted core.
   * - S3
     - major
     - vbp has no off level, so the driver's PMOS conducts in power-down.
     - vbp is a PMOS diode (XBD) on the driver rail vdrv, pulled down by an NMOS copy of the
       bench current through an hv cascode, with an rppd pull-up to vddl. In power-down the
       cascode turns off and XVS, gated by the switched rail, ties vbp to vdrv, so the inverter's
       PMOS is left with under 0.1 V of gate drive (pa_bias).
     - powerdown at every corner (idd_ua, idd_off_ua, vdrv_v), row powerdown_current at ff_hot.
   * - D1
     - critical
     - ss_hot, 1.62 V: P1dB 5.8 dBm and 17.4% efficiency. At the last sweep step the drain swings
       only from 0.84 to 2.28 V while d1 falls to 0.13 V, with fundamentals of 0.35, 0.26 and
       0.18 V on M1, M2 and M3, so M1 reaches its knee with 0.8 V of the drain's headroom unused.
     - 720 um devices, C2 of 6 pF and C3 of 0.54 pF, centred for the 1.62 V split of the extracted
       core, and a driver rail that drops out at vddl at ss_hot. The attempts are in the design
       notes.
     - power at ss_cold and ss_hot (p1db, efficiency, vds1_amp to vds3_amp, swing_ratio).
   * - D2
     - critical
     - 1.98 V, every corner: each device idles near 0.66 V, so a saturated stack puts about 1.32 V
       on every device. The first cut met stress only because its swing did not saturate, and any
       wider stack broke it.
     - The driver rail vdrv is held at a diode's Vgs plus a PTAT drop by a regulator in pa_bias,
       with the header as its pass device, so the drive at 1.32 V is no larger than at 1.08 V.
       The stack's swing at 1.98 V then stays under saturation.
     - power at 1.98/1.32 V at every corner (stress); the 20 mismatch samples at each fast corner
       (stress_mismatch); loop prints the rail loop's margin.
   * - D3
     - major
     - Every corner: the testbench's sink delivered 51 to 62 uA instead of 50 uA.
     - A low-voltage cascode mirror holds both sides at the same Vds.
     - startup at every corner prints the sink's current (sink_ua, 50.00 to 50.81 uA).
   * - D4
     - major
     - powerdown at ss_cold, 1.98 V: stress 1.315 V, 5 mV from the limit.
     - As D2. The header's gate goes to vddl in power-down through 300 kohm, and the regulator's
       string opens only once the switched rail falls, so hg never dips.
     - powerdown at every corner, both rails at their maximum (stress_powerdown).
   * - D5
     - minor
     - CI took 30 min 2 s on 8 cores with the layout, extraction and model still to come.
     - The layout script also writes a merged extraction (one instance with m = 144 per device),
       which simulates at the schematic's speed. Dropping the -24 dBm step was tried and
       undone, because -13 dBm is already in gain expansion at some corners and the two reference
       steps then differ by more than 0.5 dB. Later the steps from -30 to -10 dBm were cut to 60
       cycles, the sweep was made to stop at compression and the stress run to last 600 cycles,
       which halved a power run. With the model bench and its fault added, .ci/run took 30 min
       15 s (a79cb39), 32 min 7 s (0238cf7) and 31 min 47 s (493d57c) on 8 cores, so the aim
       was missed by up to about 2 minutes. With the power-down switches and the harmonic traps
       it took 35 min 16 s (83b4aa2). The model bench now runs its independent decks four at a
       time and the two configurations run side by side, which brought it to 32 min 13 s
       (ea81a36), still over the aim. With the drawn reference and the degenerated rail comparator it
       took 41 min 8 s (e4bcbb9), with scratch runs on up to 2 cores beside it at times, and
       38 min 49 s (e7f6875). With nothing beside it, .ci/run of 29ee43f took 33 min 22 s and 216
       core-minutes, so the aim is missed by about 3.5 minutes. The design notes (Sweep and
       stress run length) give where the time goes, and three levers that were measured and left
       out because they move the figures.
     - the table of CI runs in the README; make step-compare.
   * - V1
     - critical
     - ss_cold, vddl 1.08 V: by hand the cascoded PTAT generator looked about 0.1 V short of
       headroom, so I_ptat and the rail would fall.
     - None needed. The PTAT gate moves by 1 mV and the rail by 3 mV at ss_cold between 1.08 and
       1.32 V in scratch operating points of the whole amplifier.
     - startup at ss_cold (settle_vdrv_ns); the range crossings at ss with bcs and low rails.
   * - V2
     - major
     - ss_cold: P1dB 9.08 dBm in the scratch run, under the 9.5 dBm budget.
     - The PTAT resistor's mix and the string resistor were moved so ss_cold gets about 25 mV more
       rail at 1.08 V. Extraction then took 0.7 dB off both slow corners, and a 400 um header,
       7 pF Cc and larger shunts won it back (design notes).
     - power at ss_cold and ss_hot.
   * - V3
     - major
     - ff_hot, 1.98 V: mismatch of a 2 um replica and its copy moves the rail by about 40 mV rms
       by hand, enough to take M2 over the 1.28 V budget in the largest of 20 samples.
     - The replica and its copy are four fingers of 2 um and share one source node.
     - stress_mismatch, 20 samples at each fast corner.
   * - V4
     - major
     - Power-down at 1.32 V: the comparator's sink and the string switch hold the whole rail, and
       hg could forward-bias a well on the switched rail and keep the header half on.
     - The comparator's PMOS mirror sits on vddl, and its NMOS copy shares the string's switch. The
       sink XNS still holds vddl in power-down, at the limit and not above it. pa_bias's devices
       are not in the stress rows, and no run prints their peaks.
     - powerdown at every corner (vpk_header, idd_ua).
   * - V5
     - major
     - ff_hot, 85 C: M1's leakage at 720 um with the ladder and the new leaks could pass 20 uA.
     - Measured rather than budgeted. The case held in the first sign-off of the regulated rail,
       which read 40.9 uA at ff_hot, and P1 found its cause. Since that fix the row is met, at
       12.6 uA with the drive on and 11.8 uA with it off at ff_hot in the release run of ea81a36.
     - powerdown at ff_hot (row powerdown_current, idd_ua, idd_off_ua).
   * - V6
     - major
     - C2 of 5 pF (now 6 pF) doubles g2's time constant, so 300-cycle steps may not settle.
     - The benches take g2's time constant as about 200 ns, so three time constants are 1500
       cycles, and the step comparison was repeated with C2 of 6 pF and the extracted core. In
       make step-compare's record of 033ed3a, P1dB at tt reads 12.042 dBm with the present steps
       and 12.086 dBm with 1500-cycle steps (0.044 dB), and the peak device voltage (vstress_v)
       1.0954 V and 1.0962 V (0.8 mV). At tt with 1.98 V the two read 13.186 and 13.211 dBm and
       1.2301 and 1.2304 V.
     - make step-compare and its record.
   * - M1
     - major
     - The planted mirror slip as one more PMOS output finger (XMO four of four) raises the idle
       current by a third. By hand this moves the transistors' P1dB by only 0.4 to 0.8 dB at the
       slow corners, so with an error of 0.3 dB already there the faulty circuit could still pass.
     - The planted slip is a two-finger reference (K of 72 instead of 144), which by hand moves
       P1dB by 1.2 to 1.7 dB.
     - The fault mirror_ratio_slip (spec:model_p1db) at every corner. In the sign-off run it
       failed the row at ss_cold (0.79 dB) and moved P1dB up, not down as estimated by hand.
   * - M2
     - major
     - The model bench's estimated cost: about 250 CPU-s a corner, doubled by the fault's rerun,
       on top of about 20,000 CPU-s for power and powerdown, gives at least 47 minutes on 8 cores.
     - The power and powerdown sweeps were shortened with a recorded comparison, and they stop at
       the step where the amplifier has compressed. The model bench's transistor sweep is that same
       sweep. The fault cannot be limited to fewer corners, because signoff reruns its row at every
       corner.
     - The table of CI runs in the README.
   * - M3
     - major
     - With V_knee taken as vdd - V_sat / k_out from a stack run at one supply, any k_out
       reproduces the fitting supply exactly, so a factor-2 slip in k_out moves P1dB by +0.63 dB
       at 1.62 V and -0.52 dB at 1.98 V and no run notices.
     - The stack run is made at 1.62 and 1.98 V (and at the corner's own rail when it differs),
       and k_out and V_knee are fitted to all of them together.
     - model bench at every corner (the fit's worst error is printed); test_model_fit recovers a
       known slope and knee.
   * - M4
     - major
     - ff_hot in power-down with the drive on: power-down currents from a run with no drive give
       about 18 uA where the transistors read 40.9 uA, and a ladder term added to an idle current
       that already holds the ladder counts it twice.
     - The power-down run reads both rails with the drive off and on, and the model's power-down
       vddl current grows with the drive. The enabled vdd current is the stack's idle current at
       the design's ratio plus the ladder, each counted once.
     - model bench at ff_hot (pd_idd, pd_iddl, pd_iddl_driven in the fitted file).
   * - M5
     - minor
     - The agreement sweep jumped from -24 to -8.5 dBm, so an input P1dB near -9 dBm would be
       interpolated across 15.5 dB, and two curves 0.2 dB apart could read 0.8 dB apart.
     - The bench now runs the power bench's own sweep (-13 and -10 dBm, then 1.5 dB steps up to
       -1 dBm), and it refuses a compression bracket wider than 1.5 dB.
     - tests/test_model_fit.py (a wide bracket fails); model bench at every corner.
   * - P1
     - critical
     - powerdown at ff_hot read 40.9 uA 1 us after the edge (limit 20). XNS leaked 1.3 uA with
       nb1 at vss against XRH's 300 kohm, so hg settled near 0.97 V with vddl at 1.32 V, the 400
       um header passed 31 uA into vdrv at 1.4 us, and the inverter's PMOS, whose gate follows vbp
       over several hundred ns, conducted into XMN.
     - XNW cuts XNS off hg, XHU pulls hg to vddl and XVS ties vbp to
       vdrv, each gated by the switched rail, so no bias has to decay. hg reaches vddl about 50 ns
       after the edge, and ff_hot reads 12.6 uA.
     - powerdown at every corner, which prints hg_v and vdrv_v (row powerdown_current at ff_hot,
       stress_powerdown everywhere).
   * - P2
     - major
     - Every testbench on the extracted core: a singular matrix at a_13880_1290# and
       a_13880_2560#, nets with capacitors alone, so gmin and source stepping failed and the
       operating point came from ngspice's transient fallback.
     - The two nets are the rppd bodies of the gate stoppers, which the kit's Magic rules give
       capacitance without a terminal. The layout script drops those capacitors, which the rppd
       model already accounts for.
     - No transient-fallback note in the CI run of ea81a36; signoff/pa_stack.toml still passes DRC,
       LVS and its layout fault. In the CI run of e4bcbb9 the note came back for sparam and loop at
       ss_cold alone. There the matrix is not singular, but gmin and source stepping fail to
       converge with the new bias and the drawn reference, and the schematic core converges by
       gmin stepping. In the CI run of 29ee43f, whose extraction writes its capacitors in a fixed
       order, the same runs converged by source stepping and no note came back. Which of the
       two layout changes of 41a474c did it was not measured. With the split M1 of 53e560d the
       note is back for sparam at ss_cold in both ranges (gmin and source stepping failed, the
       transient fallback finished); loop at ss_cold converged without it. Its figures there
       equal those of make signoff in the working tree on the same circuits, and the cause was
       not looked for.
   * - E1
     - critical
     - Enabled under the stress drive at ss_cold, 1.98 V: the header comes on late and hard, g1
       overshoots, and M3 reads 1.564 V.
     - pd_hold clamps rfin and M1's references until the driver rail has settled.
     - powerdown, row stress_enable.
   * - L1
     - major
     - ss_hot: M1 carries about 22 mA of fundamental, so each ohm of vss shared between M1's
       sources and the other blocks' references takes about 22 mV off g1, about 0.5 dB of P1dB.
       M1's vss plate was Metal2 alone, about 3.2 by 74 um (2.0 to 2.4 ohm end to end), with vias
       up only under C2, and a capacitance-only extraction cannot show it.
     - Via stacks along M1's whole row take the plate up to TopMetal1 and TopMetal2, and the core
       has one vss pin at the strap's left end, beside g1's way out, where the other blocks'
       grounds return. M1's reference is in the core on the same strap (L2).
     - Resistance from the drawn straps with the kit's Magic sheet and via figures (scratch
       script): the farthest M1 source 0.27 ohm and the reference pairs 0.28 and 0.30 ohm to the
       pin, against 2.04 ohm on the Metal2 plate before. One scratch power run at ss_hot with a
       resistive extraction of the core as drawn in 00a868d (Magic extresist on vss, g1 and the
       drain) read 9.13 dBm and 27.4%, against 9.48 dBm and 28.8% capacitance-only, and 8.32 dBm with every net
       resistive, most of it from M2's and M3's one-ended gate buses. Feeding those buses from
       both ends needs room that the 0.8 um between rows does not give, so this case stays open
       beside the capacitance-only sign-off.
   * - L2
     - major
     - XREF, one 5 um finger in pa_bias, set M1's 144 fingers: about 4.8 mV of sigma(Vth), 8.3%
       sigma of M1's idle current at ss_cold in scratch operating points over 200 mismatch seeds,
       and no simulation saw its distance from M1, its diffusion or M1's heat.
     - Four fingers in pa_stack, two at each end of M1's row in its orientation with a dummy
       outside each, fed with three times the bench current. XRB, XCR and the hv clamp moved with
       it, so g1's RF stays inside the core. M1's idle current now moves by 5.5% sigma in the same
       operating points, most of the rest from the kit's per-instance L.
     - make mismatch before and after (doc/mismatch.txt); signoff/pa_stack.toml (DRC, LVS); the
       fault mirror_ratio_slip now halves the mirror output into the reference.
   * - L3
     - critical
     - ss_cold: XREP and XMX, 8 um in weak inversion, moved vdrv by 47 mV sigma (scratch operating
       points, 200 seeds). make mismatch on 1fa82c0 read 8.81 to 10.25 dBm over 20 samples, three
       under 9 dBm, with the low samples at the lowest vdrv.
     - Half of the string's resistance under XREP's source and an equal resistor under XMX's, a
       cascode on the comparator's PTAT sink XNS, and a PTAT resistor of rppd and rsil alone, so
       the targets stay near the first cut's (design notes, slow corners over mismatch). vdrv
       now moves by 11.4 mV sigma. make mismatch on 00a868d read 9.44 to 10.39 dBm at ss_cold
       (sigma 0.24 dB against 0.45 dB) and 9.17 to 9.81 dBm at ss_hot, every sample over 9 dBm.
     - make mismatch (doc/mismatch.txt); loop at every corner shows the rail loop's margin; the
       stress rows at 1.98 V.
   * - L5
     - minor
     - cap_cmim's Metal5 plate has about 7 aF/um2 to the substrate, about 41 fF for Cc, and it sat
       on g1, twice the 20 fF that the wire load allowed for the whole net (about -0.04 dB per
       40 fF at ss_hot).
     - XCC's Metal5 plate is on the inverter's output and those of XCN and XCP on rfin. The
       driver's estimated wire loads now hold the plates (out 55 fF, rfin 60 fF) and a 20 fF
       route on g1.
     - sparam and power at ss_hot in the sign-off run.

Reduced output-power range
--------------------------

The mechanism chosen from the scratch runs in the design notes (Reduced output-power range) is a
segment of M1 and of the inverter that is truly off with low high. The plan, with a quarter of M1
and 3/8 of the inverter left on, was worked through again at the worst corners before it was
built, partly by hand and partly in scratch runs of the schematic core with low flipped under
drive. The findings of the range's first plan hold for it as well: no switch whose gate drive at
1.08 V and -40 C falls under threshold, compression read from a sweep carried past the first clip,
stress of either range at the larger of the two stress drives, and the range's CPU within its
budget. The figures in the last column are from the CI run of 53e560d, pa_stack extracted,
unless a scratch run is named.

.. list-table::
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix or answer
     - Covered by
   * - N1
     - critical
     - ss_cold, 1.98 V and 1.32 V, low falling at -1.54 dBm: 100 to 150 ns after the edge M3 reads
       1.516 V and M2 1.332 V, against 1.347 and 1.256 V settled at the same drive (schematic).
       The off segment's gate is let go while its Cc is still charging, overshoots to 0.695 V
       against 0.595 V and turns that segment on with the drive already there.
     - Built in order: low_f switches B's supply and output and clamps g1b at once through XLB2,
       and XLB on low_s lets g1b go a few hundred ns after out_b has come back. The slow clamp
       alone, and slower filters, still overshot (1.431 to 1.514 V on M3, design notes). With
       the built order the schematic core read 1.356 V on M3, the settled full range's own peak.
     - stress_range: M3 1.280 V and M2 1.230 V at ss_cold, every corner 1.279 V or less on the
       stack.
   * - N2
     - major
     - ss_cold, low rising under drive: the switched inverter part drops about 2.5 mA at once,
       vdrv overshoots by 85 mV and the inverter PMOS reads 1.309 V. Held in the reduced range it
       reads 1.2815 V at ss_hot (schematic; the driver gets no extraction).
     - low_f's capacitor raised to 1.1 pF, so the load steps over about 130 ns. The inverter PMOS
       then read 1.318 V at ss_cold on the schematic core, against 1.328 V before. With the drawn
       core the reduced range's drive is higher, and the PMOS reads 1.443 V at ss_cold and 1.422 V
       at ss_hot, mostly from the input swing itself (below). Open.
     - stress_range, in signoff/pending.
   * - N3
     - major
     - ff_hot, full range at the reduced range's larger drive: M2 at 1.325 V on the schematic
       core. The extracted core read 57 mV less at the present design's own drive, which would
       leave about 1.278 V with the fast corners' mismatch spread, 2 mV inside the budget.
     - The split core was drawn and extracted first. At ff_hot the flip run reads 1.278 V on M2
       and at ff_cold 1.261 V. The mismatch run of the flip at the fast corners was not made.
     - stress_range at ff_cold and ff_hot.
   * - N4
     - major
     - ss_hot: the split takes 0.39 dB off the full range's P1dB on the schematic (9.925 to
       9.538 dBm), which would leave about 9.09 dBm extracted, under the 9.5 dBm budget, and the
       lowest mismatch sample near 8.78 dBm.
     - 40 fingers on segment A instead of 36 halve the loss on the schematic (9.709 against
       9.924 dBm). Extracted, ss_hot reads 9.183 dBm against 9.48 dBm before the split, under
       the 9.5 dBm budget and over the 9 dBm limit. make mismatch was not run on the split.
     - p1db at ss_hot.
   * - N5
     - major
     - ss_hot: the reduced range's P1dB is 3.35 dBm on the schematic core, and the present design
       loses 0.44 dB to extraction there, so about 2.9 dBm against the 3 dBm row.
     - 40 fingers on segment A.
     - p1db_low: 3.936 dBm at ss_hot, 4.933 at ss_cold, 5.831 at tt.
   * - N6
     - major
     - CPU: a reduced sweep takes 315 to 390 s and a transient with both changes of range 232 to
       248 s. signoff runs a bench at each corner's own rails and again at 1.98 V and 1.32 V, so
       the range testbench alone would need 92 to 107 core-minutes against its 40, on top of the
       216 core-minutes that CI now takes.
     - The reduced sweep ends at compression as the power bench does. The range testbench runs
       its sweep alone at the slow corners' and tt's own rails, and the sweep with the changes of
       range at 1.98 V and 1.32 V only, where p1db_low_fast also reads the fast corners. The power
       testbench is not run with low high, and the reduced range's model is fitted at three
       corners. The range testbench still took 4092 s (68 core-minutes) in the CI run.
     - The README's CPU table.
   * - N7
     - minor
     - The low filter, planned like pd's at about 30 ns, also drives the supply switch's 600 um
       gate and two hv switches, and measured 76 to 90 ns.
     - low_f now takes about 130 ns by hand, on purpose (N2). The flip run prints low_s at the
       end of each window.
     - The range testbench.
   * - N8
     - minor
     - A fixture that holds low at vddl from time 0 puts 1.32 V on the supply switch's gate while
       vddl is still 0 at start-up, and start-up with low high was not planned as a run.
     - The fixture drives low from vddl through 1 kohm, so it follows vddl as it ramps.
     - startup_low: 1015 to 1359 ns.
   * - N9
     - minor
     - The off inverter part's rail is pumped down by the drive, to 0.0009 V at +6 dBm input at
       ff_hot, so the supply switch reads 1.319 V across gate and drain.
     - The switch XSB is one of the devices whose peaks stress.inc takes, in every testbench
       that reads stress.
     - stress and stress_range (XSB at most 1.146 V in the flip runs, at ss_hot).
   * - N10
     - minor
     - Power-down from the reduced range was planned at ff_hot alone, but the power-down stress
       row holds at every corner, and the reduced range's drive is the larger one.
     - The flip run ends with a power-down edge from the reduced range at every corner.
     - stress_range; powerdown_current_low at ff_hot (13.04 uA).
   * - N11
     - minor
     - The reduced range's gain rises 2.4 dB before 0 dBm output at tt (10.33 dB small-signal,
       12.73 dB at +0.7 dBm output).
     - None while the radio's modulation has a constant envelope.
     - The range testbench prints expansion_db.

The same runs found these parts sound: Rb (Cc + Cg) near 10 ns in both segments, the power at 0
dBm output at tt (13.68 mW, and 13.69 mW with 300-cycle steps near it), the off segment's idle
current (1.5 uA at ff_hot), loop margins of 0.863 to 0.945 with low high, and power-down from the
reduced range at ff_hot (12.86 uA, 1.139 V).
