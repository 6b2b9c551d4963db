Appian-Stack datasheet
======================

Appian-Stack is a 2.44 GHz class-AB power amplifier for the radio of a wearable health monitor, in
IHP SG13G2. It delivers 9 dBm or more at 1 dB compression into 50 ohm from a 1.62 to 1.98 V stack
rail, although every transistor that carries RF is a 1.2 V sg13_lv device. Three identical 720 um
NMOS are stacked in DC and RF series with falling gate shunts (6 pF on g2, 0.54 pF on g3), so each
holds about a third of the drain swing. A resistive-feedback inverter on its own regulated rail
drives the bottom gate through 7 pF in all. M1 is drawn as two segments, 40 fingers on g1 and 104 on g1b,
each with its own 1.94 or 5.06 pF from its own part of the inverter. Their class-AB bias comes from
two reference fingers of each drawn at the ends of M1's row, each pair fed with 1.5 times the
50 uA bench current. One pin powers the amplifier down, and the gate ladder keeps the off stack's
voltage divided. A second pin, low, selects a reduced output range for the radio's usual 0 dBm, in
which the 104-finger segment and 5/8 of the inverter are off.

::

           vddl                                                  vdd (1.62 to 1.98 V)
             |                                                     |          |
      +------+----------+                                    [pa_ladder]  [choke 3.4 nH, Q=10]
      |  pa_driver      |                                     g3   g2         |
   rfin-|C|-inverter-|Cc|---+                                 |    |          |
      |  Rf, keeper     |   |      +------- pa_stack ---------+----+--------drain--[output match]--50 ohm
      |  header: vddl   |   |      |  M3  gate g3, 0.54 pF to vss         |
      |   to vdrv, 20 pF|   +------|  M2  gate g2, 6 pF to vss            |
      +-+---+----+----+-+   |      |  M1  gate g1                         |
        |pd |vbp |vdrv|hg   |      +--------------------------------------+
      +-+---+----+----+-+   |                   vss (substrate)
   iref-|  pa_bias      |--Rb--+
    low-| mirror, hv    |  g1
      | switch, clamp,  |
      | PTAT, rail      |
      | regulator       |
      +-----------------+


Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 60

   * - Pin
     - Direction
     - Description
   * - rfin
     - input
     - RF input from a 50 ohm source through the input match
   * - drain
     - output
     - top drain of the stack, fed from vdd through the choke, into the output match
   * - vdd
     - supply
     - stack rail, which also feeds the gate ladder
   * - vddl
     - supply
     - driver and bias rail; the driver's own rail vdrv is regulated from it inside the amplifier
   * - iref
     - input
     - bench current, 50 uA drawn out of the pin
   * - pd
     - input
     - power-down at vddl logic levels, high is off
   * - low
     - input
     - output range at vddl logic levels, high selects the reduced range
   * - vss
     - ground
     - ground and substrate

The choke (3.4 nH), the output match with its two second-harmonic traps and the input match are
lumped models with Q = 10, taken at 2.44 GHz except for the trap elements, whose Q is taken at
4.88 GHz. They are testbench fixtures in spice/pa_match_out.spice and spice/pa_match_in.spice and
are not part of the IP, but every figure below includes their loss.

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Quantity
     - Maximum
     - Unit
   * - Peak \|Vgs\|, \|Vgd\| and \|Vds\| of every stacked and driver device (sg13_lv)
     - 1.32
     - V
   * - Stack rail vdd
     - 1.98
     - V
   * - Driver and bias rail vddl
     - 1.32
     - V
   * - Available input power, enabled or in power-down
     - input P1dB + 3
     - dBm

The device limit was checked at both rails' maximum with the drive 3 dB past each corner's own
input P1dB, in power-down with that drive still applied, through the enable edge with that drive
on, and over 40 mismatch samples at the fast corners. The highest peak over every such run is in
the characteristics table (rows stress, stress_powerdown, stress_mismatch and stress_enable). No
sign-off run went past these ratings.

Part of M3's margin comes from the choke fixture. Its Q = 10 is a 5.2 ohm series resistance at DC
as well, which drops the drain's average by about 45 mV at compression. With a choke of twice the
Q (2.6 ohm), a scratch signoff sim of the power testbench at 1.98 V and 1.32 V on 00a868d put M3
at 1.383 V at ss_cold, past the 1.32 V rating, and every other corner at 1.267 V or less (tt
1.253, ss_hot 1.267, ff_cold 1.258 and ff_hot 1.258 V). An application with a better choke must
therefore add about 3 ohm of DC resistance in the stack's feed, or hold the drive at ss_cold
and 1.98 V further under input P1dB + 3 dB.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Quantity
     - Least
     - Typical
     - Greatest
     - Unit
   * - Stack rail vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Driver and bias rail vddl
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Bench current out of iref
     -
     - 50
     -
     - uA
   * - Source and load impedance
     -
     - 50
     -
     - ohm
   * - Operating drive (available input power)
     -
     - -5
     -
     - dBm

The corners are tt (1.8 V, 1.2 V, 27 C), ss_cold and ss_hot (ss devices, wcs passives, 1.62 V,
1.08 V, -40 and 85 C) and ff_cold and ff_hot (ff devices, bcs passives, 1.98 V, 1.32 V, -40 and
85 C). The operating drive of -5 dBm is 1.0 dB past the input P1dB at tt (-5.96 dBm) and 1.6 to
2.2 dB past it at the slow corners, and the function rows judge the output there.

Power-down and enable
---------------------

With pd high the mirror's rail is switched off, g1, g1b and rfin are clamped to vss, the header
is turned off and the ladder keeps dividing the stack rail. The input drive may stay applied.

When pd falls, the bias, the PTAT reference and the driver's rail regulator start at once, but the
input and M1's references stay clamped to vss until the regulated rail has settled. The clamps let
go gradually, 105 to 160 ns after the regulator has taken over the header, and g1 reaches 90% of
its bias 245 to 370 ns after pd falls. The stack current then rises to its settled value without
overshoot. With the drive already on at input P1dB + 3 dB and vdd at 1.98 V, the output came
within 0.5 dB of its settled level 300 to 450 ns after pd fell. These timings come from scratch
runs of the whole amplifier (pa_stack extracted) at tt, ss_cold, ff_cold and ff_hot
with vddl at 1.32 V, and at ss_cold and ss_hot with 1.08 V. The stress through this edge is row
stress_enable.

Electrical characteristics
--------------------------

The table below comes from the sign-off run inside .ci/run on a clean clone of commit 53e560d
(``signoff run`` on signoff/appian.toml and, for swing_ratio, on signoff/pa_stack.toml).
signoff/pa_stack.toml ended SIGNOFF PASS and signoff/appian.toml SIGNOFF OPEN, with the one row
stress_range in signoff/pending, and ``make plots`` wrote the table from that run. Every figure was simulated with pa_stack from its drawn layout (Magic's
capacitance extraction) and the other blocks from their schematics, except model_p1db, which
compares the real-number model with those transistors. signoff labels the rows of
signoff/appian.toml "schematic" because not every block there is extracted. Stretch rows gate
nothing and are shown as such. A pending row is listed in signoff/pending with its reason.

.. include:: characteristics.rst

Reduced output-power range
--------------------------

With low high the amplifier runs in a reduced range for the radio's usual 0 dBm, and draws
13.98 mW there at tt, where the full range draws about 20.7 mW (read between the full sweep's
steps at -24 and -13 dBm). The 104-finger segment of M1 has its
gate clamped to vss and the part of the inverter that drives it loses its supply and has its
output held at vss, so only the 40-finger segment, driven by 3/8 of the inverter, carries the
signal. The reduced range's output P1dB is set where that part of the inverter clips, 3.94 to
5.92 dBm over the corners, and its gain rises about 2 dB with the drive before it compresses.

low is filtered on chip in two stages. The first (about 130 ns by hand) switches the inverter part
and clamps the segment's gate, the second, a few hundred ns later, releases the clamp when the
full range returns, so the segment is let go only once its drive is back. The range testbench
follows each change for 490 ns, and at the end of each window the output had reached that range's
level (pout_full_again and pout_reduced_again in the range runs). Power-down works from either range, and start-up with low high.

The range's rows are the project's own, in signoff/appian.toml, and appear in the table above
after swing_ratio. The stress through a change of range (stress_range) is open: at the reduced
range's stress drive, 1.0 to 2.5 dB above the full range's, the inverter's PMOS reads 1.443 V at
ss_cold and 1.422 V at ss_hot with both rails at their maximum, over the 1.32 V rating. Until it is
answered, the drive in the reduced range must stay under the full range's own absolute maximum
drive (its input P1dB + 3 dB).

Real-number model
-----------------

model/appian_pa.sv is a complex-envelope model in real-number SystemVerilog. Each evaluation takes
the source's open-circuit peak amplitude and phase, the two rails and the enable and low pins, and
gives the peak amplitude and phase at the 50 ohm load with the current from each rail. Each range
has its own parameter file, fitted at the same corner, and low chooses between them at once,
where the circuit takes a few hundred ns to change range. It is combinational,
so the chip's simulation samples it at its own envelope rate. The temperature is a parameter and
must match the parameter file's, because each file holds one corner's fit.

.. list-table::
   :header-rows: 1
   :widths: 12 11 14 25 38

   * - Port
     - Direction
     - Unit
     - Range
     - Behaviour
   * - src_amp
     - input
     - V, open-circuit peak
     - -0.8434 to 0.8434 (+2.5 dBm available)
     - A negative value is taken as its magnitude with 180 degrees added to src_phase. Beyond
       0.8434 V either way, or not finite, the run stops.
   * - src_phase
     - input
     - rad
     - any finite value
     - Not finite, the run stops.
   * - vdd
     - input
     - V
     - 1.62 to 1.98 fitted, 1.60 to 2.00 run
     - From 0 to 1.60 V the rail is ramping and the amplifier is off, with leakage only. Above
       2.00 V, below 0 V or not finite, the run stops.
   * - vddl
     - input
     - V
     - 1.08 to 1.32 fitted, 1.06 to 1.34 run
     - From 0 to 1.06 V the rail is ramping and the amplifier is off, with leakage only. Above
       1.34 V, below 0 V or not finite, the run stops.
   * - enable
     - input
     - logic
     - 1 runs
     - 0, x or z powers the amplifier down, with leakage only.
   * - low
     - input
     - logic
     - 0 full range, 1 reduced range
     - x or z while enabled stops the run.
   * - out_amp
     - output
     - V peak at the load
     - 0 and up
     - exactly 0 while the amplifier is off
   * - out_phase
     - output
     - rad
     -
     - 0 while the amplifier is off
   * - idd
     - output
     - A out of vdd
     -
     - leakage while the amplifier is off
   * - iddl
     - output
     - A out of vddl
     -
     - leakage while the amplifier is off
   * - TEMP_C
     - parameter
     - C
     - the file's temp_c within 1 C
     - The run stops at time 0.
   * - PARAM_FILE, LOW_PARAM_FILE
     - parameter
     - path
     - files of the model bench, fitted with low at 0 and at 1
     - A missing, garbled or incomplete file, or one fitted in the other range, stops the run at
       time 0. A testbench of one range may name the other file none; choosing that range then
       stops the run.

Every stop is a $fatal that names the input, its value and its range. While the amplifier is off,
with enable low or either rail below its run range, out_amp is exactly 0 and each rail draws the
file's power-down current in proportion to its voltage against the rail that the file was fitted
at:

.. math::

   idd = \mathit{pd\_idd} \frac{vdd}{\mathit{vdd\_fit}}, \qquad
   iddl = \left(\mathit{pd\_iddl} + (\mathit{pd\_iddl\_driven} - \mathit{pd\_iddl})
          \left(\frac{|\mathit{src\_amp}|}{\mathit{pd\_drive\_v}}\right)^2\right) \frac{vddl}{\mathit{vddl\_fit}}

We take the current in proportion to the rail rather than the power-down current itself, because
the off stack's current is the gate ladder's, a resistor chain, and leakage falls to nothing with
its rail. A rail at 0 V therefore draws exactly nothing, and a rail ramping up from 0 never draws a
negative current. The step from leakage to the fitted equations comes once on the way up, when the
second rail reaches its run range. Over the top of the ranges the devices pass their absolute
maximum rating, so 20 mV over either rail stops the run. Within those 20 mV, and 20 mV under the
bottom, the fitted equations carry on, so that ripple or rounding in the chip's simulation neither
stops it nor turns the amplifier off.

The driver and the stack are two stages in cascade. Each takes its linear drive u, expands it as
class-AB bias does and then saturates it with a Rapp law:

.. math::

   z = u \left(1 + e \frac{(u/u_e)^2}{1 + (u/u_e)^2}\right), \qquad
   y = \frac{z}{\left(1 + (z/V_{sat})^{2p}\right)^{1/2p}}

For the driver u is the source amplitude times its gain and y is g1's fundamental. For the stack
u is g1 times its gain and y is the load amplitude, and its saturation follows the stack rail
through the knee, V_sat = k (vdd - V_knee), so output power and efficiency against supply need no
table. The two gains multiply to sqrt(G)/2, where G is the small-signal transducer gain. The
output phase adds the small-signal phase of S21 and, for each stage, a shift that rises as
(u/u_p)^2 / (1 + (u/u_p)^2). The stack current is the idle current at the design's mirror ratios
(1:20 for segment A and 1:52 for segment B, each reference fed 1.5 times the 50 uA bench current,
B only in the full range, times the fitted DIBL factor), the ladder's current in
proportion to vdd, and terms in the load amplitude, its square and the clipped part of the
stack's drive. The driver and bias current is quadratic in g1. With enable low the output is
exactly zero and the rails draw the power-down currents above, the vddl one rising with the square
of the drive.

The model bench (``model`` in signoff/appian.toml, measure/model_bench.py) fits every parameter
at each corner from block runs of the same netlists, never from the power bench:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Run
   * - G, S21 phase
     - AC run of the whole amplifier with its matches at 2.44 GHz
   * - driver expansion, saturation, AM-PM, driver current
     - the whole amplifier with its drain held at AC ground, eight drive steps from -30 to
       +2.5 dBm, so g1 carries the real gate load but the stack cannot compress
   * - stack gain, expansion, saturation, knee, AM-PM, stack current
     - pa_stack alone behind its choke and output match, at 1.62 and 1.98 V and the corner's own
       rail. Each reference is fed its design current, and g1 and g1b are driven through their own
       Cc with the driver run's own waveforms (three harmonics; g1 alone, with g1b clamped, in the
       reduced range), then with the largest scaled up 1.4, 2 and 2.8 times so the stack
       saturates
   * - power-down currents
     - the whole amplifier held in power-down, first undriven, then driven at -2 dBm

The bench then runs the model in Icarus and the transistors in ngspice through the power bench's
drive steps (-30, -24, -13 and -10 dBm, then 1.5 dB steps from -8.5 to -1 dBm, and 2 dBm) and
finds both P1dB by the same interpolation. The transistor sweep stops at the step where it has
compressed, as the power bench's does. The design values (each segment's mirror and copy ratio,
and the bench current) are held in model/design.params. A run of the bench with lowsel = 1 fits
and compares the reduced range's file, at tt, ss_hot and ff_hot (row model_p1db_low).

The agreement at each corner, from the model bench of the same sign-off run:

.. include:: model_agreement.rst

Because the stack run is biased at the design's mirror ratio, a slipped mirror in the amplifier
moves the transistors but not the model. The planted fault mirror_ratio_slip (the mirror outputs
into M1's references drawn with 3 fingers instead of 6, so M1 idles at about half its current) is
caught by this row. In the sign-off run of 53e560d the model and the transistors moved 1.07 dB
apart at ss_cold, and one more corner was outside the row. Before the range was built, in the
sign-off run of e4bcbb9, they were 0.81 dB apart at ss_cold and 0.51 dB at ss_hot, and 0.14 to
0.19 dB at the other corners, because the stack saturates against the rail there whatever its
bias.

The model has known limits. The driver's saturation does not depend on vddl in the model,
because the regulator holds vdrv, so a file fitted at 1.2 V does not follow the rail where the
regulator drops out at a lower vddl. Each file is fitted at its own corner's vddl, so the sign-off
comparison is not affected. The current terms are fitted through compression. In the model
bench of the release run of ea81a36, before the bias changes of e4bcbb9 (not read again since),
the vdd current read 0.40 to 1.03 mA high at -30 and -24 dBm, up to
1.52 mA high at -13 and -10 dBm (ff_cold), and within 0.8 mA of the transistors from -8.5 dBm up
to compression, at all five corners. A parameter file serves only its own corner and
temperature. Below the rails' ranges the model has no fit, so it does not follow the amplifier
as it turns on, and it gives no output until both rails are in range. The drive is fitted up to
+2.5 dBm available, the driver run's strongest step. That is past the absolute maximum drive at
every corner, where the input P1dB lies between -7 and -4 dBm, so the model stops rather than
extrapolate beyond it.

Typical curves
--------------

The curves were written by ``make plots`` (doc/plots/make_plots.py) from the same sign-off run.
Transistor points have pa_stack extracted and the other blocks on their schematics.

.. figure:: plots/pout_gain.png

   Output power and transducer gain against available input power at tt, ss_cold and ss_hot,
   transistors (markers) and each corner's fitted model (lines), with the reduced range's
   transistor sweeps (dashed, open markers).

.. figure:: plots/range_power.png

   Power from both rails against output power in both ranges at tt, ss_cold and ss_hot, from the
   sweeps' steps, with 0 dBm output marked.

.. figure:: plots/am_pm.png

   Output phase against the smallest drive's, the same corners.

.. figure:: plots/efficiency.png

   Drain efficiency against output power from the model fitted at tt, at vdd of 1.62, 1.8 and
   1.98 V, with transistor points at each rail's own corners.

.. figure:: plots/vds_swing.png

   Fundamental Vds of M1, M2 and M3 at P1dB at every corner, extracted core.

.. figure:: pa_stack_layout.png

   The drawn core (layout/pa_stack.tcl, make layout-png).
