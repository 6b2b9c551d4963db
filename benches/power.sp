appian_pa power sweep at 2.44 GHz, then a settled run 3 dB past its input P1dB

.include spice/appian_pa.spice
.include spice/pa_match_in.spice
.include spice/pa_match_out.spice
.include fixture.inc

vdd vdd 0 {vdd}
vl vddl 0 {vddl}
vpd pd_drive 0 0
rload out 0 50

* stress drive: two-cycle ramp, then held
vshape shape 0 pwl(0 0 {edge} 1)

.include levels.inc
.include sweep.inc

* 600 cycles. Only M1's peak still creeps up with g2 after that, by about 3 mV more at 1000 cycles
.param stress_cycles=600
.csparam stress_stop={(stress_cycles + 5)/f0}
.csparam drive_from={(stress_cycles - 6)/f0}

.control
* stress run
tran 10.24590164p $&stress_stop 0 10.24590164p
.include stress.inc

* drive and output over the last 10 cycles
set run_plot = $curplot
setplot new
compose time start=$&drive_from stop=$&stress_stop step=10.24590164p
setscale time
let src = interpolate({$run_plot}.src_open)
let out = interpolate({$run_plot}.out)
wrdata stress_drive.txt src out
.endc
