* RF drive from 50 ohm, and a stepped input sweep that finds the stress drive

.param f0=2.44e9
.param edge={2/f0}

* 300 cycles a step. g2 settles with about 200 ns, so three time constants would be 1500
* cycles, and a recorded comparison with 1500-cycle steps stands in for them. Set hold_cycles
* from the command line to repeat it.
.param hold_cycles=300
.param hold={hold_cycles/f0}
.param sweep_count=11
.csparam hold_points={40*hold_cycles}
.csparam sweep_steps={sweep_count}
.csparam sweep_stop={(sweep_count*hold_cycles + 1)/f0}

* open-circuit amplitude for p dBm available from 50 ohm
.func avail(p) {sqrt(0.4*pwr(10, p/10))}

* sweep_count levels, far below compression to past it, 1.5 dB apart from -10 to -1 dBm
vsweep env_sweep 0 pwl(0 0
+ {0*hold+edge} {avail(-30)} {1*hold} {avail(-30)}
+ {1*hold+edge} {avail(-24)} {2*hold} {avail(-24)}
+ {2*hold+edge} {avail(-13)} {3*hold} {avail(-13)}
+ {3*hold+edge} {avail(-10)} {4*hold} {avail(-10)}
+ {4*hold+edge} {avail(-8.5)} {5*hold} {avail(-8.5)}
+ {5*hold+edge} {avail(-7)} {6*hold} {avail(-7)}
+ {6*hold+edge} {avail(-5.5)} {7*hold} {avail(-5.5)}
+ {7*hold+edge} {avail(-4)} {8*hold} {avail(-4)}
+ {8*hold+edge} {avail(-2.5)} {9*hold} {avail(-2.5)}
+ {9*hold+edge} {avail(-1)} {10*hold} {avail(-1)}
+ {10*hold+edge} {avail(2)} {11*hold} {avail(2)})

* vselect picks the sweep (1) or the stress level times its shape (0)
vselect select 0 dc 1
vstress env_stress 0 dc 0
brf src_open 0 V = (v(select)*v(env_sweep) + (1 - v(select))*v(env_stress)*v(shape)) * sin(2*pi*{f0}*time)
rsrc src_open rfin 50

.control
shell rm -f sweep.txt stress.raw stress_drive.txt peaks.txt current.txt
set wr_singlescale
set wr_vecnames

* nodes of the sweep readings and of the devices in stress.inc
save src_open out drain vdd vddl i(vdd) i(vl)
save xdut.g1 xdut.xstack.d1 xdut.xstack.d2 xdut.xstack.g2i xdut.xstack.g3i
save xdut.xdriver.in xdut.xdriver.inp xdut.xdriver.out xdut.vdrv xdut.xdriver.hgate

* time step T/40, so step k ends on grid point hold_points (k + 1)
tran 10.24590164p $&sweep_stop 0 10.24590164p
let idd = -i(vdd)
let iddl = -i(vl)
let d1 = v(xdut.xstack.d1)
let d2 = v(xdut.xstack.d2)
linearize src_open out idd iddl vdd vddl d1 d2 drain
set sweep_plot = $curplot

* last 10 cycles and a few points of every step, one block each
set appendwrite
let step = 0
while step < sweep_steps
  let last = hold_points*(step + 1)
  let first = last - 404
  setplot new
  let time = {$sweep_plot}.time[{$sweep_plot}.first, {$sweep_plot}.last]
  let src = {$sweep_plot}.src_open[{$sweep_plot}.first, {$sweep_plot}.last]
  let out = {$sweep_plot}.out[{$sweep_plot}.first, {$sweep_plot}.last]
  let idd = {$sweep_plot}.idd[{$sweep_plot}.first, {$sweep_plot}.last]
  let iddl = {$sweep_plot}.iddl[{$sweep_plot}.first, {$sweep_plot}.last]
  let vdd = {$sweep_plot}.vdd[{$sweep_plot}.first, {$sweep_plot}.last]
  let vddl = {$sweep_plot}.vddl[{$sweep_plot}.first, {$sweep_plot}.last]
  let d1 = {$sweep_plot}.d1[{$sweep_plot}.first, {$sweep_plot}.last]
  let d2 = {$sweep_plot}.d2[{$sweep_plot}.first, {$sweep_plot}.last]
  let drain = {$sweep_plot}.drain[{$sweep_plot}.first, {$sweep_plot}.last]
  setscale time
  wrdata sweep.txt src out idd iddl vdd vddl d1 d2 drain
  setplot $sweep_plot
  let step = step + 1
end
unset appendwrite

* stress level from the sweep's own input P1dB
* a sweep that never compresses leaves no stress.raw, so the load below fails the run
shell python3 $ROOT/measure/sweep.py
load stress.raw
let stress_amp = amp
set stress_amp = "$&stress_amp"
alter vselect dc = 0
alter vstress dc = $stress_amp
.endc
