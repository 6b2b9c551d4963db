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
   | mirror, hv      |  g1
   | switch, clamp,  |
   | PTAT, rail      |
   | regulator       |
   +-----------------+
```

## Results

The datasheet, doc/datasheet.rst, holds every row with its least, greatest and typical value,
the real-number model and the typical curves. The figures below come from the same run:
`signoff run signoff/appian.toml` inside a run of .ci/run on a clean clone of commit a79cb39,
on 8 cores. The source column says what was simulated. "Extracted" means pa_stack from its drawn
layout (Magic's capacitance extraction, merged fingers) with the other blocks from their
schematics; signoff's own table calls these rows "schematic" because not every block is
extracted. The corners are tt (1.8 V, 1.2 V, 27 C), ss_cold and ss_hot (1.62 V, 1.08 V, -40 and
85 C) and ff_cold and ff_hot (1.98 V, 1.32 V, -40 and 85 C). The stress rows run every corner
with both rails at their maximum (vdd 1.98 V, vddl 1.32 V).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Output P1dB (dBm) | >= 9 | 12.11 | 9.80 | 9.31 | 12.61 | 12.83 | extracted | met |
| Drain efficiency at P1dB (%) | >= 25 | 33.5 | 28.2 | 26.5 | 32.0 | 33.4 | extracted | met |
| Drain efficiency at P1dB, typical, stretch (%) | >= 35 | 33.5 | | | | | extracted | missed, stretch |
| Second harmonic at P1dB, stretch (dBc) | <= -30 | -15.7 | -15.5 | -15.0 | -16.3 | -15.2 | extracted | missed, stretch |
| Total power at P1dB (mW) | <= 72 | 53.2 | | | | | extracted | met |
| Peak device voltage, 3 dB past input P1dB, 1.98/1.32 V (V) | <= 1.32 | 1.185 | 1.270 | 1.182 | 1.188 | 1.214 | extracted | met |
| The same in power-down, drive on (V) | <= 1.32 | 1.185 | 1.271 | 1.182 | 1.188 | 1.214 | extracted | met |
| The same over 20 mismatch samples at each fast corner (V) | <= 1.32 | | | | 0.987 to 1.228 (all 40) | | extracted | met |
| Transducer gain at 2.44 GHz (dB) | >= 12 | 18.5 | 17.6 | 16.6 | 19.2 | 19.3 | extracted | met |
| Least Rollett K, 0.1 to 10 GHz | > 1 | 21.6 | 23.2 | 25.7 | 19.5 | 19.5 | extracted | met |
| Largest \|Delta\|, 0.1 to 10 GHz | < 1 | 0.980 | 0.980 | 0.980 | 0.980 | 0.980 | extracted | met |
| Loop modulus margin, least of driver and rail loops | >= 0.5 | 0.868 | 0.879 | 0.916 | 0.848 | 0.862 | extracted | met |
| Idle output after enable, no input (dBm) | <= -50 | -167.7 | -161.5 | -155.0 | -145.7 | -153.5 | extracted | met |
| Power-down current, both rails (uA) | <= 20 | | | | | 40.9 | extracted | open, in signoff/pending |
| Output at the stated drive (-5 dBm), enabled from power-down (dBm) | >= 9 | 12.16 | 10.42 | 9.69 | 12.79 | 12.94 | extracted | met |
| Start-up settling (ns) | <= 2000 | 1167 | 1321 | 1364 | 1046 | 1028 | extracted | met |
| Model P1dB against the transistors (dB) | <= 0.5 | 0.08 | 0.11 | 0.08 | 0.24 | 0.19 | model against extracted | met |
| Swing ratio at P1dB (signoff/pa_stack.toml) | <= 1.4 | 1.076 | | | | | extracted | met |

The model's own P1dB was 12.19, 9.92, 9.39, 12.84 and 13.01 dBm against the transistors' 12.11,
9.80, 9.31, 12.61 and 12.83 dBm (doc/model_agreement.rst). The planted mirror slip was caught at
ss_cold, where the two moved 0.79 dB apart. signoff/pa_stack.toml ended SIGNOFF PASS (DRC clean,
LVS matched, the layout fault caught) and signoff/appian.toml SIGNOFF OPEN, with only the
power-down current open. That row rose from 10.8 uA in the first cut to 40.9 uA with the
regulated driver rail and stands in signoff/pending with its figures. The model bench's own
power-down run, which starts in power-down instead of entering it 1 us before the reading, gave
7.6 uA from vdd and 5.3 uA from vddl at ff_hot with the drive on. That points at the way into
power-down rather than the steady state, but the cause has not been traced.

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

The choke (3.4 nH), the output match and the input match are lumped models with Q = 10, in
spice/pa_match_out.spice and spice/pa_match_in.spice. The output match has a 0.51 pF shunt at the
drain and series LC traps near 4.9 GHz at the drain and at the load, and the Q of the trap
elements is taken at 4.88 GHz, that of every other element at 2.44 GHz. They are testbench
fixtures and not part of the IP.

## Setting up and testing

The machine needs ngspice with OSDI, the IHP SG13G2 kit under $PDK_ROOT, Magic, KLayout, Icarus
Verilog (iverilog and vvp, for the model) and the `signoff` command,
which is a required tool: it is the project's sign-off, and only SIGNOFF PASS, its last line, is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. On a
fresh machine of this kind:

    python3 -m pip install -r requirements.txt
    make test

`make test` runs the measurement scripts' tests (pytest), builds the stacked core's layout, then
runs `signoff run` on every configuration in signoff/, whole and side by side, prints each one's
output as it ends, and prints signoff/pending. `make release` runs `signoff run --release` on
every configuration, one after the other, which fails while any item is open. The
core is simulated from its drawn layout, so `make layout` (Magic and KLayout) writes
build/pa_stack.gds and build/pa_stack_extracted.spice before any sign-off run; the latter is
Magic's extraction with each device's fingers merged into one instance. The tests also run the
real-number model in Icarus against known answers (tests/test_model.py). CI runs .ci/run, which
installs what is missing (Icarus too) and calls `make test`.

While designing, `make sim BENCH=power CORNER=tt` runs one testbench at one corner, and
`make sim BENCH=model CORNER=tt` fits the model there and compares it with the transistors. After
a sign-off run, `make plots` rewrites the datasheet's curves, doc/characteristics.rst and
doc/model_agreement.rst from build/signoff/appian. Three longer runs stay outside CI and rewrite
their records: `make step-compare` runs the power and powerdown
benches against their earlier and longer step lengths (doc/step_compare.txt), `make crossings`
runs each block's shortest testbench at the range crossings of crossings/appian.toml
(doc/crossings.txt), and `make layout-png` redraws doc/pa_stack_layout.png.

The run of .ci/run behind the Results, on a clean clone of ea81a36 with an empty HOME and
nothing else on the machine, took 1933 s (32 minutes 13 seconds) of wall time on 8 cores, so
the 30-minute aim is missed by about 2 minutes. The spec check of signoff/appian.toml took
1563 s and its planted faults 353 s, most of which is the mirror slip's five model runs, which
signoff ran four at a time. signoff/pa_stack.toml ran beside it, and its spec check took 177 s.
Each testbench's runs in the spec check of an earlier run of .ci/run, on a clean clone of
83b4aa2 with the same circuits and benches, took the times below, read from the first and last
file of each run folder. Each run is one ngspice thread and signoff ran eight at a time on 8
cores, so these are close to CPU times.

| Testbench | Runs | Time, all runs (s) | Each (s) |
|---|---|---|---|
| power | 50 | 7373 | 147 |
| powerdown | 6 | 1796 | 299 |
| model | 5 | 889 | 178 |
| function | 5 | 412 | 82 |
| startup | 5 | 29 | 6 |
| loop | 5 | 4 | 1 |
| sparam | 5 | 2 | 0.4 |

That run took 2116 s (spec check 1395 s, faults 511 s, signoff/pa_stack.toml 182 s after it),
with the model bench running its decks one after another and the configurations one after the
other. The last run to end in the spec check is the powerdown run at ff_hot for the power-down
current, which signoff starts after the mismatch samples and which takes about 300 s, so the
spec check cannot end much before 1400 s on 8 cores. The earlier design, before the power-down
switches and the harmonic traps, took 1815 to 1927 s in three runs of .ci/run.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: pa_stack, pa_ladder, pa_bias, pa_driver, the top level appian_pa, and the two match fixtures |
| benches/ | the ngspice testbenches sparam, power, powerdown, function, loop and startup, with their shared includes, and in benches/model/ the block decks of the model bench |
| measure/ | the Python post scripts that compute the figures from the testbenches' output, and the model bench with its fits |
| model/ | the real-number SystemVerilog model appian_pa.sv, its sweep testbench and the design values that it holds |
| layout/ | the Magic script that draws pa_stack from the kit's generators, and the script behind doc/pa_stack_layout.png |
| tests/ | pytest tests of the post scripts, the fits and the datasheet generator, the model's Icarus testbench, their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations of the whole amplifier and of the drawn core, the locked limits and the pending list |
| crossings/ | the configuration of the range-crossing corners, run by `make crossings` |
| doc/ | the datasheet with its generated table and curves (doc/plots/make_plots.py writes them), the design review, the design notes, the step-length and crossing records, and a picture of the core's layout |
