* the whole amplifier with its matches through the bench's own drive steps

.include ../fixture.inc
vdd vdd 0 {vdd}
vl vddl 0 {vddl}
vpd pd_drive 0 0
rload out 0 50

* drive from 50 ohm
brf src_open 0 V = v(env)*sin(2*pi*{f0}*time)
rsrc src_open rfin 50

.control
set wr_singlescale
set wr_vecnames
save src_open out drain vdd vddl i(vdd) i(vl) xdut.xstack.d1 xdut.xstack.d2
tran $&tstep $&tstop 0 $&tstep
let src = v(src_open)
let idd = -i(vdd)
let iddl = -i(vl)
let d1 = v(xdut.xstack.d1)
let d2 = v(xdut.xstack.d2)
linearize src out idd iddl vdd vddl d1 d2 drain
set run_plot = $curplot

* the last 10 cycles of every step, one block each
* The small-signal reference steps are the short ones at the start.
set appendwrite
let step = 0
while step < steps
  if step < reference_steps
    let last = reference_points*(step + 1)
  else
    let last = reference_points*reference_steps + points*(step - reference_steps + 1)
  end
  let first = last - 404
  setplot new
  let time = {$run_plot}.time[{$run_plot}.first, {$run_plot}.last]
  let src = {$run_plot}.src[{$run_plot}.first, {$run_plot}.last]
  let out = {$run_plot}.out[{$run_plot}.first, {$run_plot}.last]
  let idd = {$run_plot}.idd[{$run_plot}.first, {$run_plot}.last]
  let iddl = {$run_plot}.iddl[{$run_plot}.first, {$run_plot}.last]
  let vdd = {$run_plot}.vdd[{$run_plot}.first, {$run_plot}.last]
  let vddl = {$run_plot}.vddl[{$run_plot}.first, {$run_plot}.last]
  let d1 = {$run_plot}.d1[{$run_plot}.first, {$run_plot}.last]
  let d2 = {$run_plot}.d2[{$run_plot}.first, {$run_plot}.last]
  let drain = {$run_plot}.drain[{$run_plot}.first, {$run_plot}.last]
  setscale time
  wrdata sweep.txt src out idd iddl vdd vddl d1 d2 drain
  setplot $run_plot
  let step = step + 1
end
.endc
