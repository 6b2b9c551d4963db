# Appian-Stack

Appian-Stack is a 2.44 GHz class-AB power amplifier for the radio of a wearable health monitor, in
IHP SG13G2. It runs from the chip's 1.8 V rail (1.62 to 1.98 V), although every transistor that
carries RF is a 1.2 V sg13_lv device. Its output at 1 dB compression into 50 ohm is at least 9 dBm
down to 1.62 V, and at tt (1.8 V) it read 12.04 dBm in the release run of ea81a36 with the
extracted core. Three identical 720 um NMOS are stacked in DC and RF series, so each holds roughly
a third of the drain swing. A resistive-feedback inverter drives the bottom gate and a current
mirror sets its class-AB bias from a 50 uA bench current. The inverter runs from its own rail vdrv,
which a regulator in pa_bias holds at a diode's Vgs plus a PTAT drop, so the drive into the stack
stops growing with vddl and the stack keeps its stress margin at 1.98 V. One pin powers the
amplifier down while the gate ladder keeps the off stack's voltage divided.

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

The datasheet holds every row with its least, greatest and typical value,
the real-number model and the typical curves. The figures below come from the same run, the
sign-off inside .ci/run on a clean clone of commit 29ee43f, on 8 cores, with an empty HOME.
The source column says what was simulated. "Extracted" means pa_stack from its drawn
layout (Magic's capacitance extraction, merged fingers) with the other blocks from their
schematics; signoff's own table calls these rows "schematic" because not every block is
extracted. The corners are tt (1.8 V, 1.2 V, 27 C), ss_cold and ss_hot (1.62 V, 1.08 V, -40 and
85 C) and ff_cold and ff_hot (1.98 V, 1.32 V, -40 and 85 C). The stress rows run every corner
with both rails at their maximum (vdd 1.98 V, vddl 1.32 V).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Output P1dB (dBm) | >= 9 | 12.04 | 9.98 | 9.48 | 13.00 | 12.80 | extracted | met |
| Drain efficiency at P1dB (%) | >= 25 | 35.2 | 30.6 | 28.8 | 35.6 | 35.2 | extracted | met |
| Drain efficiency at P1dB, typical, stretch (%) | >= 35 | 35.2 |  |  |  |  | extracted | met, stretch |
| Second harmonic at P1dB, stretch (dBc) | <= -30 | -32.4 | -31.8 | -31.4 | -33.2 | -32.1 | extracted | met, stretch |
| Total power at P1dB (mW) | <= 72 | 50.5 |  |  |  |  | extracted | met |
| Peak device voltage, 3 dB past input P1dB, 1.98/1.32 V (V) | <= 1.32 | 1.230 | 1.266 | 1.192 | 1.250 | 1.251 | extracted | met |
| The same in power-down, drive on (V) | <= 1.32 | 1.230 | 1.266 | 1.192 | 1.250 | 1.251 | extracted | met |
| The same over 20 mismatch samples at each fast corner (V) | <= 1.32 | | | | 1.223 to 1.260 (all 40) | | extracted | met |
| Transducer gain at 2.44 GHz (dB) | >= 12 | 18.8 | 18.0 | 17.0 | 19.9 | 19.8 | extracted | met |
| Least Rollett K, 0.1 to 10 GHz | > 1 | 22.2 | 24.3 | 26.6 | 19.8 | 19.9 | extracted | met |
| Largest \|Delta\|, 0.1 to 10 GHz | < 1 | 0.751 | 0.751 | 0.751 | 0.751 | 0.751 | extracted | met |
| Loop modulus margin, least of driver and rail loops | >= 0.5 | 0.868 | 0.882 | 0.917 | 0.846 | 0.863 | extracted | met |
| Idle output after enable, no input (dBm) | <= -50 | -129.0 | -117.4 | -144.9 | -133.7 | -129.9 | extracted | met |
| Power-down current, both rails, 1 us after the edge (uA) | <= 20 |  |  |  |  | 12.5 | extracted | met |
| Output at the stated drive (-5 dBm), enabled from power-down (dBm) | >= 9 | 12.22 | 10.65 | 9.94 | 13.26 | 13.04 | extracted | met |
| Start-up settling (ns) | <= 2000 | 1141 | 1296 | 1371 | 1023 | 1043 | extracted | met |
| Model P1dB against the transistors (dB) | <= 0.5 | 0.08 | 0.08 | 0.07 | 0.23 | 0.20 | model against extracted | met |
| Swing ratio at P1dB (signoff/pa_stack.toml) | <= 1.4 | 1.133 | | | | | extracted | met |

The model's own P1dB and the transistors' are in the datasheet (Real-number model). The planted
mirror slip was caught at ss_cold and ss_hot, where the two moved 0.81 and 0.51 dB apart in the CI
run of 29ee43f as in that of e4bcbb9, and the Cc slip by the gain row. signoff/appian.toml and
signoff/pa_stack.toml both ended SIGNOFF PASS with signoff/pending empty. `make release` in the
working tree, on 033ed3a and d2f8097, which differ from 29ee43f only in documents, ended SIGNOFF
PASS on both configurations (rc 0, about 46 minutes, with make step-compare and a one-core scratch
run beside it). In the CI run the sparam and loop runs at ss_cold found their operating point by
source stepping, and signoff gave no transient-fallback note (design review, P2).

Over mismatch the slow corners are a recorded run outside CI, `make mismatch`
(doc/mismatch.txt). On e4bcbb9's circuits (run on 00a868d) every one of 20 samples at ss_cold
read 9.44 to 10.39 dBm (sigma 0.24 dB) and at ss_hot 9.17 to 9.81 dBm, where the released design
read 8.81 to 10.25 dBm at ss_cold with three samples under 9 dBm.

The sign-off extracts capacitance only. One scratch power run at ss_hot with the wiring
resistance of the core as drawn in 00a868d on vss, g1 and the drain read 9.13 dBm, and with every
net resistive 8.32 dBm, under the 9 dBm limit, against 9.48 dBm without it (design notes, Layout
and extraction), so that case is still open.

The power-down current is read 1 us after pd rises with the stress drive still on. In power-down
pa_bias now pulls the header's gate to vddl within about 50 ns, cuts the comparator's pull-down off
it and ties vbp to vdrv, so the inverter's PMOS is off as well. The powerdown bench prints hg and
vdrv over its window. At ff_hot it read 12.5 uA with the drive on (11.7 uA with it off),
hg at 1.320 V and vdrv at 0.880 V, in the run above. The figures at every corner are in the design notes (Driver
rail regulator).

The output match now has second-harmonic traps at the drain and at the load, a 3.4 nH choke and a
100 pF DC block, so both stretch rows are met. Their Q = 10 is taken at 4.88 GHz, where they work.
With the trap Q taken at 2.44 GHz instead, efficiency at tt reads 34.1% and the second harmonic
-29.5 dBc at tt, so both stretch rows would be missed (design notes, Output match and the second
harmonic).

## Ports

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF input, from a 50 ohm source through the input match |
| drain | output | top drain of the stack, fed from vdd through the choke |
| vdd | supply | stack rail, 1.62 to 1.98 V, also feeds the ladder |
| vddl | supply | driver and bias rail, 1.08 to 1.32 V; the driver's own rail vdrv is regulated from it inside the amplifier |
| iref | input | bench current, 50 uA drawn out of the pin |
| pd | input | power-down at vddl logic levels, high is off |
| low | input | output range at vddl logic levels, high selects the reduced range |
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
runs `signoff run` on every configuration in signoff/, whole and side by side, prints each run's
output once it and the runs listed before it have ended, and prints signoff/pending. `make release`
runs `signoff run --release` on every configuration, one after the other, and stops at the first
that fails, which it does while any item is open. Both write the commit of each run, with any
uncommitted changes to the design's folders, to build/NAME.signoff.commit just before it starts,
since signoff empties the run folder build/signoff/NAME. The core is simulated from its drawn
layout, so `make layout` (Magic and KLayout) writes build/pa_stack.gds and
build/pa_stack_extracted.spice before any sign-off run; the latter is Magic's extraction with each
device's fingers merged into one instance. The tests also run the real-number model in Icarus
against known answers (tests/test_model.py). CI runs .ci/run, which installs what is missing
(Icarus too) and calls `make test`.

While designing, `make sim BENCH=power CORNER=tt` runs one testbench at one corner, and
`make sim BENCH=model CORNER=tt` fits the model there and compares it with the transistors. After
a sign-off run, `make plots` rewrites the datasheet's curves, doc/characteristics.rst and
doc/model_agreement.rst from build/signoff/appian, and names that run's commit in the head of both
files. It stops if the commit was not recorded. Four longer runs stay outside CI and rewrite
their records: `make mismatch` runs the power testbench at ss_cold and ss_hot over 10 mismatch
samples each for two seeds and adds a section for its commit to doc/mismatch.txt (about 100
core-minutes), `make step-compare` runs the power and powerdown benches against their earlier and
longer step lengths (doc/step_compare.txt), `make crossings` runs each block's shortest testbench
at the range crossings of crossings/appian.toml (doc/crossings.txt), and `make layout-png` redraws
doc/pa_stack_layout.png. The first three write the commit of their run into the record.

CI aims at 30 minutes of wall time on 8 cores. These runs of .ci/run were recorded, each on a
clean clone of its commit:

| Commit | Wall time | Beside it |
|---|---|---|
| 51876d1 | 1802 s (30 min 2 s) | not recorded |
| 651d1ff | 2935 s (48 min 55 s) | make step-compare on 4 cores |
| a79cb39 | 1815 s (30 min 15 s) | one simulation of make step-compare, for the first 2 minutes |
| 0238cf7 | 1927 s (32 min 7 s) | an aborted run's eight simulations, for the first 20 s |
| 493d57c | 1907 s (31 min 47 s) | nothing |
| 83b4aa2 | 2116 s (35 min 16 s) | not recorded |
| ea81a36 | 1933 s (32 min 13 s) | nothing |
| e4bcbb9 | 2468 s (41 min 8 s) | scratch RC-extraction power runs of the core on up to 2 cores, at times |
| e7f6875 | 2329 s (38 min 49 s) | not recorded (the CI run of its landing) |
| 29ee43f | 2002 s (33 min 22 s) | nothing |

The run of 29ee43f is the one behind the Results, and the design review's row D5 tells what
changed between the earlier runs. In it the spec check of signoff/appian.toml took 1603 s and its
faults 367 s, and .ci/run used 12982 s of CPU in all, 216 of the 240 core-minutes that 30 minutes
on 8 cores allow. The aim is missed by about 3.5 minutes. The design notes (Sweep and stress run
length) give where the time goes: the new bias costs about 6% a power run, the model bench is
about a sixth of the CPU because it runs again in mirror_ratio_slip's fault check, and three
levers that would each save a sixth or more of a power run were measured and left out, because
each moves the figures that the rows judge. The spec check's last runs are the five model runs,
which signoff starts after every other row.

Each testbench's runs in the spec check of 29ee43f took the times below, read from the first and
last file of each run folder. Each power, powerdown and function run is one ngspice thread and
signoff ran eight at a time, so these are close to CPU times. A model run holds up to four
simulations at once, and as the only sign-off run at tt it used 231 s of CPU in 93 s.

| Testbench | Runs | Time, all runs (s) | Each (s) |
|---|---|---|---|
| power | 50 | 8453 | 169 |
| powerdown | 6 | 1863 | 311 |
| model | 5 | 736 | 147 |
| function | 5 | 424 | 85 |
| startup | 5 | 27 | 5 |
| loop | 5 | 8 | 2 |
| sparam | 5 | 2 | 0.4 |

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: pa_stack, pa_ladder, pa_bias, pa_driver, the top level appian_pa, and the two match fixtures |
| benches/ | the ngspice testbenches sparam, power, powerdown, function, loop, startup and range, with their shared includes (the drive levels of the power and range sweeps in levels.inc and range_levels.inc), and in benches/model/ the block decks of the model bench |
| measure/ | the Python post scripts that compute the figures from the testbenches' output, and the model bench with its fits |
| model/ | the real-number SystemVerilog model appian_pa.sv with its low input, its sweep testbench and the design values that it holds |
| layout/ | the Magic script that draws pa_stack from the kit's generators, and the script behind doc/pa_stack_layout.png |
| tests/ | pytest tests of the post scripts, the fits and the datasheet generator, the model's Icarus testbench, their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations of the whole amplifier and of the drawn core, the locked limits and the pending list |
| crossings/ | the configuration of the range-crossing corners, run by `make crossings` |
| doc/ | the datasheet with its generated table and curves (doc/plots/make_plots.py writes them), the design review, the design notes, the step-length and crossing records, and a picture of the core's layout |
