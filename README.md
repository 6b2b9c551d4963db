# Appian-Stack

Appian-Stack is a 2.44 GHz class-AB power amplifier for the radio of a wearable health monitor, in
IHP SG13G2. It delivers 9 dBm at 1 dB compression into 50 ohm from the chip's 1.8 V rail,
although every transistor that carries RF is a 1.2 V sg13_lv device. Three identical 720 um NMOS
are stacked in DC and RF series, so each holds roughly a third of the drain swing. A
resistive-feedback inverter drives the bottom gate and a current mirror sets its class-AB bias from
a 50 uA bench current. The inverter runs from its own rail vdrv, which a regulator in pa_bias holds
at a diode's Vgs plus a PTAT drop, so the drive into the stack stops growing with vddl and the
stack keeps its stress margin at 1.98 V. One pin powers the amplifier down while the gate ladder
keeps the off stack's voltage divided.

```
        vddl                                                  vdd (1.62 to 1.98 V)
          |                                                     |          |
   +------+----------+                                    [pa_ladder]  [choke 2.2 nH, Q=10]
   |  pa_driver      |                                     g3   g2         |
rfin-|C|-inverter-|Cc|---+                                 |    |          |
   |  Rf, keeper     |   |      +------- pa_stack ---------+----+--------drain--[output match]--50 ohm
   |  header: vddl   |   |      |  M3  gate g3, 0.54 pF to vss         |
   |   to vdrv, 20 pF|   +------|  M2  gate g2, 6 pF to vss            |
   +-+---+----+----+-+   |      |  M1  gate g1                         |
     |pd |vbp |vdrv|hg   |      +--------------------------------------+
   +-+---+----+----+-+   |                   vss (substrate)
iref-|  pa_bias      |--Rb--+
   | mirror, hv      |  g1
   | switch, clamp,  |
   | PTAT, rail      |
   | regulator       |
   +-----------------+
```

## Results

The figures below come from `signoff run signoff/appian.toml` inside a run of .ci/run on a clean
clone of commit 651d1ff, on 8 cores. pa_stack was simulated from its drawn layout (Magic's
capacitance extraction, merged fingers) and the other blocks from their schematics; signoff's
table calls the run "schematic" because not every block is extracted. The corners are tt (1.8 V,
1.2 V, 27 C), ss_cold and ss_hot (1.62 V, 1.08 V, -40 and 85 C) and ff_cold and ff_hot (1.98 V,
1.32 V, -40 and 85 C). The stress rows run every corner with both rails at their maximum (vdd
1.98 V, vddl 1.32 V); the other rows run at each corner's own rails.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Output P1dB (dBm) | >= 9 | 12.12 | 9.81 | 9.32 | 12.60 | 12.83 | met |
| Drain efficiency at P1dB (%) | >= 25 | 33.5 | 28.2 | 26.5 | 32.0 | 33.4 | met |
| Drain efficiency at P1dB, typical, stretch (%) | >= 35 | 33.5 | | | | | missed, stretch |
| Second harmonic at P1dB, stretch (dBc) | <= -30 | -15.7 | -15.5 | -15.0 | -16.3 | -15.2 | missed, stretch |
| Total power at P1dB (mW) | <= 72 | 53.2 | | | | | met |
| Peak device voltage, 3 dB past input P1dB, 1.98/1.32 V (V) | <= 1.32 | 1.184 | 1.270 | 1.182 | 1.188 | 1.214 | met |
| The same in power-down, drive on (V) | <= 1.32 | 1.184 | 1.271 | 1.182 | 1.188 | 1.214 | met |
| The same over 20 mismatch samples at each fast corner (V) | <= 1.32 | | | | 1.077 to 1.228 (all 40) | | met |
| Transducer gain at 2.44 GHz (dB) | >= 12 | 18.5 | 17.6 | 16.6 | 19.2 | 19.3 | met |
| Least Rollett K, 0.1 to 10 GHz | > 1 | 21.6 | 23.2 | 25.7 | 19.5 | 19.5 | met |
| Largest \|Delta\|, 0.1 to 10 GHz | < 1 | 0.980 | 0.980 | 0.980 | 0.980 | 0.980 | met |
| Loop modulus margin, least of driver and rail loops | >= 0.5 | 0.868 | 0.879 | 0.916 | 0.848 | 0.862 | met |
| Idle output after enable, no input (dBm) | <= -50 | -167.7 | -161.5 | -155.0 | -145.7 | -153.5 | met |
| Power-down current, both rails (uA) | <= 20 | | | | | 40.9 | open, in signoff/pending |
| Output at the stated drive (-5 dBm), enabled from power-down (dBm) | >= 9 | 12.16 | 10.42 | 9.69 | 12.79 | 12.94 | met |
| Start-up settling (ns) | <= 2000 | 1167 | 1321 | 1364 | 1046 | 1028 | met |
| Model P1dB against transistors (dB) | <= 0.5 | | | | | | open, no model yet |

The same run gave a swing ratio (largest over smallest fundamental Vds at P1dB) of 1.076 at tt
with the extracted core. A power run of the same commit with every block on its schematic
(`signoff sim signoff/appian.toml power --corner tt --schematic`) gave 1.183, with P1dB 12.40 dBm
and 34.7%. The swing_ratio row of signoff/pa_stack.toml (limit 1.4 at tt) judges the extracted
figure.

The power-down current rose from 10.8 uA in the first cut to 40.9 uA with the regulated driver
rail, and stands open in signoff/pending with its figures. Every other binding row is met at every
corner. Each block's shortest testbench also passes at the six range crossings in
doc/crossings.txt (runs of the same design, pa_stack extracted), and the step-length record is in
doc/step_compare.txt.

## Ports

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF input, from a 50 ohm source through the input match |
| drain | output | top drain of the stack, fed from vdd through the choke |
| vdd | supply | stack rail, 1.62 to 1.98 V, also feeds the ladder |
| vddl | supply | driver and bias rail, 1.08 to 1.32 V; the driver's own rail vdrv is regulated from it inside the amplifier |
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

`make test` runs the measurement scripts' tests (pytest), builds the stacked core's layout, then
runs `signoff run` on every configuration in signoff/, whole, and prints signoff/pending. The
core is simulated from its drawn layout, so `make layout` (Magic and KLayout) writes
build/pa_stack.gds and build/pa_stack_extracted.spice before any sign-off run; the latter is
Magic's extraction with each device's fingers merged into one instance. CI runs .ci/run, which
installs what is missing and calls `make test`.

While designing, `make sim BENCH=power CORNER=tt` runs one testbench at one corner. Three longer
runs stay outside CI and rewrite their records: `make step-compare` runs the power and powerdown
benches against their earlier and longer step lengths (doc/step_compare.txt), `make crossings`
runs each block's shortest testbench at the range crossings of crossings/appian.toml
(doc/crossings.txt), and `make layout-png` redraws doc/pa_stack_layout.png.

The run of .ci/run behind the Results took 48 minutes 55 seconds of wall time on this machine's
8 cores, against an aim of 30 minutes; the spec check of signoff/appian.toml alone took 2926 s.
`make step-compare` ran beside it on 4 cores for most of that time, so the figure is high, and
the run stopped after signoff/appian.toml because the power-down current was not yet listed as
pending, so signoff/pa_stack.toml's run is not in it. That configuration was run on its own on the
next commit (`signoff run signoff/pa_stack.toml`): SIGNOFF PASS, with DRC clean, LVS matched,
swing_ratio 1.076 at tt and the planted layout fault caught, its spec check taking 281 s. Most of the time is the 50 power runs (five
corners, the same five with both rails at their maximum, and 40 mismatch samples).

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: pa_stack, pa_ladder, pa_bias, pa_driver, the top level appian_pa, and the two match fixtures |
| benches/ | the ngspice testbenches sparam, power, powerdown, function, loop and startup, with their shared includes |
| measure/ | the Python post scripts that compute the figures from the testbenches' output |
| layout/ | the Magic script that draws pa_stack from the kit's generators, and the script behind doc/pa_stack_layout.png |
| tests/ | pytest tests of the post scripts, their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations of the whole amplifier and of the drawn core, the locked limits and the pending list |
| crossings/ | the configuration of the range-crossing corners, run by `make crossings` |
| doc/ | the design review, the design notes, the step-length and crossing records, and a picture of the core's layout |
