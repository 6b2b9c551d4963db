# Appian-Stack

Appian-Stack is a 2.44 GHz class-AB power amplifier for the radio of a wearable health monitor, in
IHP SG13G2. It delivers 9 dBm or more at 1 dB compression into 50 ohm from the chip's 1.8 V rail,
although every transistor that carries RF is a 1.2 V sg13_lv device. Three identical 480 um NMOS
are stacked in DC and RF series, so each holds about a third of the drain swing. A
resistive-feedback inverter drives the bottom gate, a current mirror sets its class-AB bias from a
50 uA bench current, and one pin powers the amplifier down while the gate ladder keeps the off
stack's voltage divided.

```
        vddl                                               vdd (1.62 to 1.98 V)
          |                                                  |          |
   +------+---------+                                  [pa_ladder]  [choke 2.2 nH, Q=10]
   |  pa_driver     |                                   g3   g2         |
rfin-|C|-inverter-|Cc|--+                               |    |          |
   |  Rf, header,   |   |    +------ pa_stack ----------+----+--------drain--[output match]--50 ohm
   |  rail 24 ohm   |   |    |  M3  gate g3, 0.38 pF to vss          |
   +---+-----+------+   +----|  M2  gate g2, 2.4 pF to vss           |
       |pd   |vbp       |    |  M1  gate g1                          |
   +---+-----+------+   |    +---------------------------------------+
iref-|  pa_bias     |--Rb--+                 vss (substrate)
   | mirror, hv     |  g1
   | switch, clamp  |
   +----------------+
```

## Results

All figures come from the schematics (transistor level, with junction areas from the kit's models
and estimated wire loads), run by `signoff run signoff/appian.toml` on RESULTS_RUN. The typical
corner is tt, 1.8 V and 1.2 V, 27 C; "worst" is the worst of the five corners tt, ss_cold, ss_hot,
ff_cold and ff_hot, with the corner named.

RESULTS_TABLE

Rows marked open stand in signoff/pending with their reasons. The stretch rows are printed and gate
nothing.

## Ports

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF input, from a 50 ohm source through the input match |
| drain | output | top drain of the stack, fed from vdd through the choke |
| vdd | supply | stack rail, 1.62 to 1.98 V, also feeds the ladder |
| vddl | supply | driver and bias rail, 1.08 to 1.32 V |
| iref | input | bench current, 50 uA drawn out of the pin |
| pd | input | power-down at vddl logic levels, high is off |
| vss | ground | ground and substrate |

The choke, the output match (with a 0.5 pF shunt at the drain) and the input match are lumped
models with Q = 10 at 2.44 GHz, in spice/pa_match_out.spice and spice/pa_match_in.spice. They are
testbench fixtures and not part of the IP.

## Setting up and testing

The machine needs ngspice with OSDI, the IHP SG13G2 kit under $PDK_ROOT and the `signoff` command,
which is a required tool: it is the project's sign-off, and only SIGNOFF PASS, its last line, is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. On a
fresh machine of this kind:

    python3 -m pip install -r requirements.txt
    make test

`make test` runs the measurement scripts' tests (pytest), then `signoff run` on every
configuration in signoff/, whole, then prints signoff/pending. CI runs .ci/run, which installs what
is missing and calls `make test`.

While designing, `make sim BENCH=power CORNER=tt` runs one testbench at one corner, and
`make step-compare` repeats the comparison of sweep step lengths in doc/step_compare.txt.

WALL_TIME

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: pa_stack, pa_ladder, pa_bias, pa_driver, the top level appian_pa, and the two match fixtures |
| benches/ | the ngspice testbenches sparam, power, powerdown, function, loop and startup, with their shared includes |
| measure/ | the Python post scripts that compute the figures from the testbenches' output |
| tests/ | pytest tests of the post scripts, their inputs in tests/cases, and the planted fault in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the design notes and the step-length record |
