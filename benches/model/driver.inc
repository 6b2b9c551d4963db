* the whole amplifier with its drain held at AC ground, so g1 and g1b carry the real gate loads
* while the stack cannot compress

.include ../fixture.inc
vdd vdd 0 {vdd}
vl vddl 0 {vddl}
vpd pd_drive 0 0
rload out 0 50
cshort drain 0 1n

* drive from 50 ohm
brf src_open 0 V = v(env)*sin(2*pi*{f0}*time)
rsrc src_open rfin 50

.control
set wr_singlescale
set wr_vecnames
save src_open xdut.g1 xdut.g1b vddl i(vl)
tran $&tstep $&tstop 0 $&tstep
let g1 = v(xdut.g1)
let g1b = v(xdut.g1b)
let src = v(src_open)
let iddl = -i(vl)
linearize src g1 g1b iddl
set run_plot = $curplot

set appendwrite
let step = 0
while step < steps
  let last = points*(step + 1)
  let first = last - 404
  setplot new
  let time = {$run_plot}.time[{$run_plot}.first, {$run_plot}.last]
  let src = {$run_plot}.src[{$run_plot}.first, {$run_plot}.last]
  let g1 = {$run_plot}.g1[{$run_plot}.first, {$run_plot}.last]
  let g1b = {$run_plot}.g1b[{$run_plot}.first, {$run_plot}.last]
  let iddl = {$run_plot}.iddl[{$run_plot}.first, {$run_plot}.last]
  setscale time
  wrdata driver.txt src g1 g1b iddl
  setplot $run_plot
  let step = step + 1
end
.endc
