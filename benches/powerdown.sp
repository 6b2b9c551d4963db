appian_pa power-down under drive: enabled at 3 dB past its input P1dB, then pd rises with the drive on

.include spice/appian_pa.spice
.include spice/pa_match_in.spice
.include spice/pa_match_out.spice
.include fixture.inc

vdd vdd 0 {vdd}
vl vddl 0 {vddl}
rload out 0 50

* pd stays low through the sweep, and rises at 400 ns in the second run, two time constants of g2
vpdstep pd_step 0 pwl(0 0 400n 0 400.1n {vddl})
bpd pd_drive 0 V = (1 - v(select))*v(pd_step)

* stress drive on until 1 us after the edge, because the current still creeps down for hundreds of ns
vshape shape 0 pwl(0 0 {edge} 1 1400n 1 {1400n+edge} 0)

.include levels.inc
.include sweep.inc

.control
* the header's gate and the driver rail show why a regression leaks
save xdut.hg
tran 10.24590164p 1800n 0 10.24590164p
.include stress.inc

* drive check before the edge, current over the last 100 cycles with and without drive
let idd = -i(vdd)
let iddl = -i(vl)
let hg = v(xdut.hg)
let vdrv = v(xdut.vdrv)
set run_plot = $curplot

setplot new
compose time start=395.8n stop=400n step=10.24590164p
setscale time
let src = interpolate({$run_plot}.src_open)
wrdata stress_drive.txt src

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
unset appendwrite
.endc
