* pa_stack alone behind its choke and output match, g1 driven in steps through Cc

xstack drain g1 g2 g3 ref pdc 0 pa_stack
xladder vdd g2 g3 0 pa_ladder
vdd vdd 0 {vdd}
vchoke vdd vdd_choke 0
xmout drain vdd_choke out 0 pa_match_out
rload out 0 50

* g1 bias at the design's mirror ratio
* The stack's own reference is fed with the design's current, so a slip in the amplifier's
* mirror does not reach this run.
iref 0 ref {ref_current}
vpdc pdc 0 0

* drive
* The driver run's g1 waveform is played back, three harmonics of it, from a low impedance, because
* the stack compresses later under the driver's own waveform than under a sine.
brf src_open 0 V = v(e1re)*cos(2*pi*{f0}*time) + v(e1im)*sin(2*pi*{f0}*time)
+ + v(e2re)*cos(4*pi*{f0}*time) + v(e2im)*sin(4*pi*{f0}*time)
+ + v(e3re)*cos(6*pi*{f0}*time) + v(e3im)*sin(6*pi*{f0}*time)
rsrc src_open src 1
xcc src g1 cap_cmim w=68u l=68u

.control
set wr_singlescale
set wr_vecnames
save src_open g1 drain out i(vdd) i(vchoke)
tran $&tstep $&tstop 0 $&tstep
let idd = -i(vdd)
let istack = -i(vchoke)
linearize g1 drain out idd istack
set run_plot = $curplot

set appendwrite
let step = 0
while step < steps
  let last = points*(step + 1)
  let first = last - 404
  setplot new
  let time = {$run_plot}.time[{$run_plot}.first, {$run_plot}.last]
  let g1 = {$run_plot}.g1[{$run_plot}.first, {$run_plot}.last]
  let drain = {$run_plot}.drain[{$run_plot}.first, {$run_plot}.last]
  let out = {$run_plot}.out[{$run_plot}.first, {$run_plot}.last]
  let idd = {$run_plot}.idd[{$run_plot}.first, {$run_plot}.last]
  let istack = {$run_plot}.istack[{$run_plot}.first, {$run_plot}.last]
  setscale time
  wrdata stack.txt g1 drain out idd istack
  setplot $run_plot
  let step = step + 1
end
.endc
