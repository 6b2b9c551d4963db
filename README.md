# Appian-Stack

Appian-Stack is a 2.44 GHz class-AB power amplifier for the radio of a wearable health monitor, in
IHP SG13G2. It runs from the chip's 1.8 V rail (1.62 to 1.98 V), although every transistor that
carries RF is a 1.2 V sg13_lv device. Its output at 1 dB compression into 50 ohm is at least 9 dBm
down to 1.62 V, and at tt (1.8 V) it read 11.94 dBm in the CI run of 53e560d with the
extracted core. Three identical 720 um NMOS are stacked in DC and RF series, so each holds roughly
a third of the drain swing. A resistive-feedback inverter drives the bottom gate and a current
mirror sets its class-AB bias from a 50 uA bench current. The inverter runs from its own rail vdrv,
which a regulator in pa_bias holds at a diode's Vgs plus a PTAT drop, so the drive into the stack
stops growing with vddl and the stack keeps its stress margin at 1.98 V. One pin powers the
amplifier down while the gate ladder keeps the off stack's voltage divided. A second pin, low,
selects a reduced output range for the radio's usual 0 dBm, in which 104 of M1's 144 fingers and
5/8 of the inverter are off, and the amplifier draws 13.98 mW at 0 dBm output at tt instead of
about 20.7 mW.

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
 low-| mirror, hv    |  g1
   | switch, clamp,  |
   | PTAT, rail      |
   | regulator       |
   +-----------------+
```

## Results

The datasheet holds every row with its least, greatest and typical value,
the real-number model and the typical curves. The figures below come from the same run, the
sign-off inside .ci/run on a clean clone of commit 53e560d, on 8 cores, with an empty HOME.
The source column says what was simulated. "Extracted" means pa_stack from its drawn
layout (Magic's capacitance extraction, merged fingers) with the other blocks from their
schematics; signoff's own table calls these rows "schematic" because not every block is
extracted. The corners are tt (1.8 V, 1.2 V, 27 C), ss_cold and ss_hot (1.62 V, 1.08 V, -40 and
85 C) and ff_cold and ff_hot (1.98 V, 1.32 V, -40 and 85 C). The stress rows run every corner
with both rails at their maximum (vdd 1.98 V, vddl 1.32 V).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Output P1dB (dBm) | >= 9 | 11.94 | 9.34 | 9.18 | 12.85 | 12.74 | extracted | met |
| Drain efficiency at P1dB (%) | >= 25 | 34.8 | 28.6 | 27.8 | 35.1 | 35.0 | extracted | met |
| Drain efficiency at P1dB, typical, stretch (%) | >= 35 | 34.8 |  |  |  |  | extracted | missed, stretch |
| Second harmonic at P1dB, stretch (dBc) | <= -30 | -32.2 | -31.2 | -31.0 | -32.8 | -31.9 | extracted | met, stretch |
| Total power at P1dB (mW) | <= 72 | 50.0 |  |  |  |  | extracted | met |
| Peak device voltage, 3 dB past input P1dB, 1.98/1.32 V (V) | <= 1.32 | 1.223 | 1.265 | 1.201 | 1.242 | 1.246 | extracted | met |
| The same in power-down, drive on (V) | <= 1.32 | 1.223 | 1.265 | 1.201 | 1.242 | 1.246 | extracted | met |
| The same over 20 mismatch samples at each fast corner (V) | <= 1.32 | | | | 1.221 to 1.260 (all 40) | | extracted | met |
| Transducer gain at 2.44 GHz (dB) | >= 12 | 18.1 | 17.3 | 16.2 | 19.2 | 19.0 | extracted | met |
| Least Rollett K, 0.1 to 10 GHz | > 1 | 25.9 | 28.2 | 31.1 | 23.0 | 23.2 | extracted | met |
| Largest \|Delta\|, 0.1 to 10 GHz | < 1 | 0.751 | 0.751 | 0.751 | 0.751 | 0.751 | extracted | met |
| Loop modulus margin, least of driver and rail loops | >= 0.5 | 0.903 | 0.912 | 0.936 | 0.888 | 0.899 | extracted | met |
| Idle output after enable, no input (dBm) | <= -50 | -133.7 | -122.3 | -137.2 | -136.4 | -133.4 | extracted | met |
| Power-down current, both rails, 1 us after the edge (uA) | <= 20 |  |  |  |  | 12.6 | extracted | met |
| Output at the stated drive (-5 dBm), enabled from power-down (dBm) | >= 9 | 11.95 | 10.24 | 9.57 | 12.96 | 12.80 | extracted | met |
| Start-up settling (ns) | <= 2000 | 1140 | 1287 | 1371 | 1023 | 1042 | extracted | met |
| Model P1dB against the transistors (dB) | <= 0.5 | 0.06 | 0.40 | 0.20 | 0.31 | 0.22 | model against extracted | met |
| Swing ratio at P1dB (signoff/pa_stack.toml) | <= 1.4 | 1.135 | | | | | extracted | met |

The reduced output-power range (low high) has the project's own rows in signoff/appian.toml,
from the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Total power at 0 dBm output (mW) | <= 14 | 13.98 |  |  |  |  | extracted | met |
| Output P1dB (dBm) | >= 3 | 5.83 | 4.93 | 3.94 | 5.15 | 5.92 | extracted | met |
| Transducer gain at 2.44 GHz (dB) | >= 6 | 9.08 | 7.67 | 6.62 | 10.40 | 10.43 | extracted | met |
| Least Rollett K, 0.1 to 10 GHz | > 1 | 131 | 136 | 148 | 125 | 116 | extracted | met |
| Largest \|Delta\|, 0.1 to 10 GHz | < 1 | 0.751 | 0.751 | 0.751 | 0.751 | 0.751 | extracted | met |
| Loop modulus margin | >= 0.5 | 0.894 | 0.908 | 0.935 | 0.863 | 0.878 | extracted | met |
| Peak device voltage through both changes of range and power-down, 1.98/1.32 V (V) | <= 1.32 | 1.315 | 1.443 | 1.422 | 1.261 | 1.278 | extracted | missed at ss_cold and ss_hot, pending |
| Full range's compression at the reduced range's input P1dB, 1.98/1.32 V (dB) | >= 1 | 2.72 | 2.86 | 3.06 | 1.79 | 2.45 | extracted | met |
| Power-down current from the reduced range (uA) | <= 20 |  |  |  |  | 13.0 | extracted | met |
| Start-up settling with low high (ns) | <= 2000 | 1127 | 1256 | 1359 | 1015 | 1034 | extracted | met |
| Model P1dB against the transistors (dB) | <= 0.5 | 0.05 |  | 0.10 |  | 0.05 | model against extracted | met |

The reduced range's P1dB at the fast corners is read at their own rails from the runs that go on
to change range (row p1db_low_fast). signoff/appian.toml ended SIGNOFF OPEN, with the one row
stress_range in signoff/pending, and signoff/pa_stack.toml SIGNOFF PASS. `make release` therefore
stops at appian, and the release waits for stress_range. At the reduced range's stress drive (its
own input P1dB plus 3 dB, 1.0 to 2.5 dB above the full range's at 1.98 V and 1.32 V) the input
swing puts 1.443 V on the inverter's PMOS at ss_cold and 1.422 V at ss_hot. The stacked devices
stay at 1.28 V or less through every change of range. Three recorded attempts and the analysis
are in the design notes (Reduced output-power range). The split also took the full range's P1dB
at ss_hot from 9.48 to 9.18 dBm and its efficiency at tt from 35.2 to 34.8%, so the stretch goal
at tt is now missed.

The model's own P1dB and the transistors' are in the datasheet (Real-number model). The planted
mirror slip was caught at ss_cold (1.07 dB) and one more corner, the Cc_b slip by the gain row
at every corner (6.9 to 8.8 dB), and the range's planted fault, the B supply switch's gate on
vss, by total_power_low (17.35 mW at tt). In the CI run the sparam runs at ss_cold, in both
ranges, found their operating point only by ngspice's transient fallback (signoff notes it), where
before the split they converged by source stepping (design review, P2). The loop runs there
converged without it.

Over mismatch the slow corners are a recorded run outside CI, `make mismatch`
(doc/mismatch.txt). It has not been run on the split M1 of 53e560d, which took 0.30 dB off P1dB
at ss_hot. On e4bcbb9's circuits (run on 00a868d) every one of 20 samples at ss_cold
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
`make sim BENCH=model CORNER=tt` fits the model there and compares it with the transistors. The
reduced range is run with `signoff sim signoff/appian.toml BENCH --at lowsel=1`, and the range
testbench's changes of range with `signoff sim signoff/appian.toml range --at flip=1 --at vdd=1.98
--at vddl=1.32`. After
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
| 53e560d | 3174 s (52 min 54 s) | one second of pytest |
| e9f12bf | 3279 s (54 min 39 s) | 68 s of pytest (tests/test_model.py) in its first half |

The run of 53e560d is the one behind the Results, and the design review's row D5 tells what
changed between the earlier runs. The run of e9f12bf, which changes only documents, the pending
reason and one test, gave the same values.csv and verdicts (spec 2608 s, faults 592 s, 20932 s of
CPU). In it the spec check of signoff/appian.toml took 2524 s and its
faults 565 s, and .ci/run used 20289 s of CPU in all, 338 core-minutes against the 240 that
30 minutes on 8 cores allow, so the aim is missed by about 23 minutes. The reduced range added
most of it. The range testbench took 4092 s (68 core-minutes, against its budget of 40), and
signoff starts its runs after every other row, so its five runs with the changes of range, about
11 minutes each, set the end of the spec check. The split's larger netlists and saved nodes also
made each power run about 15% longer (194 s against 169 s), and the model bench now runs three
more times with low high. The design notes (Sweep and stress run length) give the levers that
were measured for the power runs and left out because each moves the judged figures. The range
testbench's sweep steps far from compression were not shortened, so that has no recorded
comparison yet.

Each testbench's runs in the spec check of 53e560d took the times below, read from the first and
last file of each run folder. Each power, powerdown, function and range run is one ngspice thread
and signoff ran eight at a time, so these are close to CPU times. A model run holds up to four
simulations at once.

| Testbench | Runs | Time, all runs (s) | Each (s) |
|---|---|---|---|
| power | 50 | 9725 | 194 |
| range | 8 | 4092 | 185 to 729 |
| powerdown | 7 | 2549 | 364 |
| model | 8 | 1515 | 189 |
| function | 5 | 488 | 98 |
| startup | 10 | 51 | 5 |
| loop | 10 | 12 | 1 |
| sparam | 10 | 6 | 0.6 |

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
