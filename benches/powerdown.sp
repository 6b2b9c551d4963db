appian_pa power-down under drive: enabled at 3 dB past its input P1dB, pd rises with the drive on, then falls again with the drive on

.include spice/appian_pa.spice
.include spice/pa_match_in.spice
.include spice/pa_match_out.spice
.include fixture.inc

vdd vdd 0 {vdd}
vl vddl 0 {vddl}
rload out 0 50

* pd stays low through the sweep. In the second run it rises at 400 ns, two time constants of g2,
* and falls at enable_edge, so the amplifier is enabled from its power-down state under drive.
.param enable_edge=2000n
.param run_stop=2700n
.csparam enable_at={enable_edge}
.csparam enable_from={enable_edge - 4.2n}
.csparam run_end={run_stop}
.csparam last_from={run_stop - 4.2n}
vpdstep pd_step 0 pwl(0 0 400n 0 400.1n {vddl} {enable_edge} {vddl} {enable_edge + 0.1n} 0)
bpd pd_drive 0 V = (1 - v(select))*v(pd_step)

* stress drive on until 1 us after the disable edge, because the current still creeps down for
* hundreds of ns, off for the undriven window, and on again 200 ns before the enable edge
vshape shape 0 pwl(0 0 {edge} 1 1400n 1 {1400n+edge} 0 1800n 0 {1800n+edge} 1)

.include levels.inc
.include sweep.inc

.control
shell rm -f peaks_powerdown.txt enable.txt

* the header's gate and the driver rail show why a regression leaks
* The run halts at the enable edge, so the peaks up to it are read apart from the whole run's.
save xdut.hg
stop when time > $&enable_at
tran 10.24590164p $&run_end 0 10.24590164p
.include stress.inc
shell mv peaks.txt peaks_powerdown.txt
delete all
save $bench_nodes xdut.hg
resume
.include stress.inc

* drive and output before the disable edge, current over the last 100 cycles with and without
* drive, then the drive before the enable edge and the drive and output over the last 10 cycles
let idd = -i(vdd)
let iddl = -i(vl)
let hg = v(xdut.hg)
let vdrv = v(xdut.vdrv)
set run_plot = $curplot

setplot new
compose time start=395.8n stop=400n step=10.24590164p
setscale time
let src = interpolate({$run_plot}.src_open)
let out = interpolate({$run_plot}.out)
wrdata stress_drive.txt src out

set appendwrite
setplot new
compose time start=1358.9n stop=1400n step=10.24590164p
setscale time
let src = interpolate({$run_plot}.src_open)
let idd = interpolate({$run_plot}.idd)
let iddl = interpolate({$run_plot}.iddl)
let hg = interpolate({$run_plot}.hg)
let vdrv = interpolate({$run_plot}.vdrv)
wrdata current.txt src idd iddl hg vdrv

setplot new
compose time start=1758.9n stop=1800n step=10.24590164p
setscale time
let src = interpolate({$run_plot}.src_open)
let idd = interpolate({$run_plot}.idd)
let iddl = interpolate({$run_plot}.iddl)
let hg = interpolate({$run_plot}.hg)
let vdrv = interpolate({$run_plot}.vdrv)
wrdata current.txt src idd iddl hg vdrv

setplot new
compose time start=$&enable_from stop=$&enable_at step=10.24590164p
setscale time
let src = interpolate({$run_plot}.src_open)
wrdata enable.txt src

setplot new
compose time start=$&last_from stop=$&run_end step=10.24590164p
setscale time
let src = interpolate({$run_plot}.src_open)
let out = interpolate({$run_plot}.out)
wrdata enable.txt src out
unset appendwrite
.endc
