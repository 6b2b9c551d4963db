* the whole amplifier held in power-down, first undriven, then driven

.include ../fixture.inc
vdd vdd 0 {vdd}
vl vddl 0 {vddl}
vpd pd_drive 0 {vddl}
rload out 0 50

* drive from 50 ohm
brf src_open 0 V = v(env)*sin(2*pi*{f0}*time)
rsrc src_open rfin 50

.control
set wr_singlescale
set wr_vecnames
save src_open vdd vddl i(vdd) i(vl)
tran $&tstep $&tstop 0 $&tstep
let src = v(src_open)
let idd = -i(vdd)
let iddl = -i(vl)
linearize src idd iddl
set run_plot = $curplot

* ten cycles before the drive starts, then the last ten
set appendwrite
let step = 0
while step < 2
  if step = 0
    let last = off_points
  else
    let last = length(time) - 1
  end
  let first = last - 404
  setplot new
  let time = {$run_plot}.time[{$run_plot}.first, {$run_plot}.last]
  let src = {$run_plot}.src[{$run_plot}.first, {$run_plot}.last]
  let idd = {$run_plot}.idd[{$run_plot}.first, {$run_plot}.last]
  let iddl = {$run_plot}.iddl[{$run_plot}.first, {$run_plot}.last]
  setscale time
  wrdata powerdown.txt src idd iddl
  setplot $run_plot
  let step = step + 1
end
.endc
