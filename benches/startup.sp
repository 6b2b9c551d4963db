appian_pa start-up: both rails ramp from zero in 1 us, with pd low and then with pd high

.include spice/appian_pa.spice
.include spice/pa_match_in.spice
.include spice/pa_match_out.spice
.include fixture.inc

vdd vdd 0 pwl(0 0 1u {vdd})
vl vddl 0 pwl(0 0 1u {vddl})
rload out 0 50
rsrc rfin 0 50

* pd follows vddl when vpdhigh is 1
vpdhigh pd_high 0 dc 0
bpd pd_drive 0 V = v(pd_high)*v(vddl)

.control
shell rm -f startup_on.txt startup_off.txt
set wr_singlescale
set wr_vecnames
save vdd vddl i(vdd) i(vl) i(vchoke) i(vsink) xdut.xdriver.in xdut.vbp xdut.vdrv xdut.g1

* pd low
tran 1n 4u 0 1n
set run_plot = $curplot
setplot new
compose time start=0 stop=4u step=1n
setscale time
let vdd = interpolate({$run_plot}.vdd)
let istack = interpolate({$run_plot}.vchoke#branch)
let in = interpolate({$run_plot}.xdut.xdriver.in)
let vbp = interpolate({$run_plot}.xdut.vbp)
let vdrv = interpolate({$run_plot}.xdut.vdrv)
let g1 = interpolate({$run_plot}.xdut.g1)
let isink = interpolate({$run_plot}.vsink#branch)
wrdata startup_on.txt vdd istack in vbp vdrv g1 isink

* pd high
alter vpdhigh dc = 1
tran 1n 4u 0 1n
set run_plot = $curplot
setplot new
compose time start=0 stop=4u step=1n
setscale time
let vdd = interpolate({$run_plot}.vdd)
let istack = interpolate({$run_plot}.vchoke#branch)
let idd = -interpolate({$run_plot}.vdd#branch)
let iddl = -interpolate({$run_plot}.vl#branch)
let g1 = interpolate({$run_plot}.xdut.g1)
wrdata startup_off.txt vdd istack idd iddl g1
.endc
