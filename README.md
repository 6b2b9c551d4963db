# Appian-Stack

Appian-Stack is a 2.44 GHz class-AB power amplifier for the radio of a wearable health monitor, in
IHP SG13G2. It is built to deliver 9 dBm at 1 dB compression into 50 ohm from the chip's 1.8 V
rail, although every transistor that carries RF is a 1.2 V sg13_lv device. This first cut meets
that at the typical and fast corners; the slow corners still fall short (see Results). Three identical 480 um NMOS
are stacked in DC and RF series, so each holds roughly a third of the drain swing. A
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
   |  rail 24 ohm   |   |    |  M3  gate g3, 0.29 pF to vss          |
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
and estimated wire loads). They were made by `signoff run signoff/appian.toml` inside .ci/run on
commit 51876d1, whose circuits and testbenches are those of this tree, on 8 cores. The corners are
tt (1.8 V, 1.2 V, 27 C), ss_cold and ss_hot (1.62 V, 1.08 V, -40 and 85 C) and ff_cold and ff_hot
(1.98 V, 1.32 V, -40 and 85 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Output P1dB | >= 9 dBm | 10.1 | 7.4 | 5.8 | 12.8 | 11.4 | open at ss_cold and ss_hot |
| Drain efficiency at P1dB | >= 25 % | 26.7 | 21.0 | 17.4 | 33.6 | 29.1 | open at ss_cold and ss_hot |
| Drain efficiency at P1dB, typical (stretch) | >= 35 % | 26.7 | | | | | missed, stretch |
| Second harmonic at P1dB (stretch) | <= -30 dBc | -16.3 | -17.1 | -16.0 | -16.2 | -14.7 | missed, stretch |
| Total power at P1dB | <= 72 mW | 42.9 | | | | | met |
| Peak device voltage, drive 3 dB past input P1dB, 1.98 V and 1.32 V | <= 1.32 V | 1.233 | 1.293 | 1.224 | 1.250 | 1.221 | met |
| The same in power-down, drive on | <= 1.32 V | 1.233 | 1.315 | 1.225 | 1.250 | 1.221 | met |
| The same over 20 mismatch samples at each fast corner | <= 1.32 V | | | | 1.256 (worst of 40) | | met |
| Transducer gain at 2.44 GHz | >= 12 dB | 18.3 | 16.7 | 15.6 | 20.5 | 19.6 | met |
| Least Rollett K, 0.1 to 10 GHz | > 1 | 48.8 | 63.6 | 64.3 | 40.2 | 39.6 | met |
| Largest \|Delta\|, 0.1 to 10 GHz | < 1 | 0.980 | 0.980 | 0.980 | 0.980 | 0.980 | met |
| Driver loop modulus margin | >= 0.5 | 0.910 | 0.916 | 0.932 | 0.888 | 0.907 | met |
| Idle output after enable, no input | <= -50 dBm | -157.5 | -150.3 | -152.4 | -165.0 | -164.3 | met |
| Power-down current, both rails | <= 20 uA | | | | | 10.8 | met |
| Output at the stated drive (-5 dBm), enabled from power-down | >= 9 dBm | 10.7 | 8.6 | 7.3 | 13.1 | 12.0 | met at tt (function_typical), open at ss_cold and ss_hot |
| Start-up settling | <= 2000 ns | 1112 | 993 | 1026 | 1099 | 1122 | met |
| Model P1dB against transistors | <= 0.5 dB | | | | | | open, no model yet |

The stress rows run every corner with both rails at their maximum (vdd 1.98 V, vddl 1.32 V); the
other rows run at each corner's own rails.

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

The whole of .ci/run took 30 minutes 2 seconds of wall time on this machine's 8 cores
(the run above, 3.5 hours of CPU time), against an aim of 30 minutes; the sign-off's spec check
alone took 1795 s. Most of it is the 50 power runs (five corners, the same five with both
rails at their maximum, and 40 mismatch samples).

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: pa_stack, pa_ladder, pa_bias, pa_driver, the top level appian_pa, and the two match fixtures |
| benches/ | the ngspice testbenches sparam, power, powerdown, function, loop and startup, with their shared includes |
| measure/ | the Python post scripts that compute the figures from the testbenches' output |
| tests/ | pytest tests of the post scripts, their inputs in tests/cases, and the planted fault in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the design notes and the step-length record |
