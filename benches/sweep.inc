* RF drive from 50 ohm, and a stepped input sweep that finds the stress drive

.param f0=2.44e9
.param edge={2/f0}

* The levels and lead_steps, sweep_count and vsweep come from the bench's own levels file, included
* ahead of this one. The first lead_steps steps sit far below compression, where g2 hardly moves,
* so they are held for lead_cycles only, and every later step for hold_cycles. g2 settles with
* about 200 ns, so three time constants would be 1500 cycles, and a recorded comparison with
* 1500-cycle steps stands in for them. Set the lengths from the command line to repeat it.
.param lead_cycles=60
.param hold_cycles=300
.func step_start(k) {(min(k, lead_steps)*lead_cycles + max(k - lead_steps, 0)*hold_cycles)/f0}
.csparam lead_count={lead_steps}
.csparam lead_length={lead_cycles}
.csparam hold_length={hold_cycles}
.csparam sweep_steps={sweep_count}
.csparam sweep_stop={step_start(sweep_count) + 1/f0}
.csparam cycle={1/f0}
.csparam grid_step=10.24590164p

* open-circuit amplitude for p dBm available from 50 ohm
.func avail(p) {sqrt(0.4*pwr(10, p/10))}

* vselect picks the sweep (1) or the stress level times its shape (0)
vselect select 0 dc 1
vstress env_stress 0 dc 0
brf src_open 0 V = (v(select)*v(env_sweep) + (1 - v(select))*v(env_stress)*v(shape)) * sin(2*pi*{f0}*time)
rsrc src_open rfin 50

.control
shell rm -f sweep.txt idle.txt sweep_state.raw stress.raw stress_drive.txt peaks.txt current.txt
set wr_singlescale
set wr_vecnames

* nodes of the sweep readings and of the devices in stress.inc
set bench_nodes = ( src_open out drain vdd vddl vdd#branch vl#branch vchoke#branch )
set bench_nodes = ( $bench_nodes xdut.g1 xdut.xstack.d1 xdut.xstack.d2 xdut.xstack.g2i xdut.xstack.g3i )
set bench_nodes = ( $bench_nodes xdut.xdriver.in xdut.xdriver.inp xdut.xdriver.out xdut.vdrv xdut.xdriver.hgate )
set bench_nodes = ( $bench_nodes xdut.g1b xdut.xdriver.out_b xdut.xdriver.vdrv_b xdut.low_f )

* The transient halts after every step so that the step can be read, and the sweep ends with
* the step where the gain has fallen 1 dB, since no figure reads a later one. A halt adds a
* breakpoint, so it is placed half way up the next step's edge, away from vsweep's corners.
* delete also drops the saves, so they are given again with every halt.
setplot new
set step_plot = $curplot
let step = 0
set appendwrite
while step < sweep_steps
  let step_end = lead_length*(step + 1)
  if step ge lead_count
    let step_end = lead_length*lead_count + hold_length*(step + 1 - lead_count)
  end
  let halt = (step_end + 1)*cycle
  delete all
  save $bench_nodes
  if step lt sweep_steps - 1
    stop when time > $&halt
  end
  if step eq 0
    tran 10.24590164p $&sweep_stop 0 10.24590164p
    set sweep_plot = $curplot
  else
    resume
  end

  * last 10 cycles and a few points of the step, on the T/40 grid that ends on the step's end
  setplot new
  let time = (vector(405) + 40*{$step_plot}.step_end - 404)*grid_step
  setscale time
  let src = interpolate({$sweep_plot}.src_open)
  let out = interpolate({$sweep_plot}.out)
  let idd = -interpolate({$sweep_plot}.vdd#branch)
  let iddl = -interpolate({$sweep_plot}.vl#branch)
  let vdd = interpolate({$sweep_plot}.vdd)
  let vddl = interpolate({$sweep_plot}.vddl)
  let d1 = interpolate({$sweep_plot}.xdut.xstack.d1)
  let d2 = interpolate({$sweep_plot}.xdut.xstack.d2)
  let drain = interpolate({$sweep_plot}.drain)
  wrdata sweep.txt src out idd iddl vdd vddl d1 d2 drain

  * driver rail and stack current at the first step, where the drive hardly moves them
  let first_step = {$step_plot}.step eq 0
  if first_step
    let vdrv = interpolate({$sweep_plot}.xdut.vdrv)
    let istack = interpolate({$sweep_plot}.vchoke#branch)
    unset appendwrite
    wrdata idle.txt vdrv istack
    set appendwrite
  end

  * a reference that disagrees, or a whole sweep without compression, leaves no state and fails the load
  shell python3 $ROOT/measure/sweep.py . $&sweep_steps
  load sweep_state.raw
  set state_plot = $curplot
  setplot $step_plot
  let compressed = {$state_plot}.compressed
  if compressed gt 0
    break
  end
  let step = step + 1
end
unset appendwrite
delete all
save $bench_nodes

* stress level from the sweep's own input P1dB
load stress.raw
let stress_amp = amp
set stress_amp = "$&stress_amp"
alter vselect dc = 0
alter vstress dc = $stress_amp
.endc
