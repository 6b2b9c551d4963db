* pa_stack alone behind its choke and output match, g1 and g1b driven in steps through their Cc

xstack drain g1 g1b g2 g3 ref ref_b pdc low_s low_s 0 pa_stack
xladder vdd g2 g3 0 pa_ladder
vdd vdd 0 {vdd}
vchoke vdd vdd_choke 0
xmout drain vdd_choke out 0 pa_match_out
rload out 0 50

* bias at the design's mirror ratios
* Each reference is fed with its design current, so a slip in the amplifier's mirror does not
* reach this run. ref_b is fed in the reduced range too, where its current runs into g1b's clamp.
iref 0 ref {ref_current}
iref_b 0 ref_b {ref_current_b}
vpdc pdc 0 0

* range clamps on g1b, both at vddl in the reduced range
vlow low_s 0 {lowsel*vddl}

* drive
* The driver run's g1 and g1b waveforms are played back, three harmonics of each, from a low
* impedance, because the stack compresses later under the driver's own waveform than under a sine.
* The B envelopes are all zero in the reduced range, where out_b is held at vss.
brf src_open 0 V = v(a1re)*cos(2*pi*{f0}*time) + v(a1im)*sin(2*pi*{f0}*time)
+ + v(a2re)*cos(4*pi*{f0}*time) + v(a2im)*sin(4*pi*{f0}*time)
+ + v(a3re)*cos(6*pi*{f0}*time) + v(a3im)*sin(6*pi*{f0}*time)
rsrc src_open src 1
xcc src g1 cap_cmim w=35.8u l=35.8u
brfb src_open_b 0 V = v(b1re)*cos(2*pi*{f0}*time) + v(b1im)*sin(2*pi*{f0}*time)
+ + v(b2re)*cos(4*pi*{f0}*time) + v(b2im)*sin(4*pi*{f0}*time)
+ + v(b3re)*cos(6*pi*{f0}*time) + v(b3im)*sin(6*pi*{f0}*time)
rsrcb src_open_b src_b 1
xccb src_b g1b cap_cmim w=57.8u l=57.8u

.control
set wr_singlescale
set wr_vecnames
save src_open g1 g1b drain out i(vdd) i(vchoke)
tran $&tstep $&tstop 0 $&tstep
let idd = -i(vdd)
let istack = -i(vchoke)
linearize g1 g1b drain out idd istack
set run_plot = $curplot

set appendwrite
let step = 0
while step < steps
  let last = points*(step + 1)
  let first = last - 404
  setplot new
  let time = {$run_plot}.time[{$run_plot}.first, {$run_plot}.last]
  let g1 = {$run_plot}.g1[{$run_plot}.first, {$run_plot}.last]
  let g1b = {$run_plot}.g1b[{$run_plot}.first, {$run_plot}.last]
  let drain = {$run_plot}.drain[{$run_plot}.first, {$run_plot}.last]
  let out = {$run_plot}.out[{$run_plot}.first, {$run_plot}.last]
  let idd = {$run_plot}.idd[{$run_plot}.first, {$run_plot}.last]
  let istack = {$run_plot}.istack[{$run_plot}.first, {$run_plot}.last]
  setscale time
  wrdata stack.txt g1 g1b drain out idd istack
  setplot $run_plot
  let step = step + 1
end
.endc
