appian_pa enabled from power-down: quiet output without input, then output power at the stated drive

.include spice/appian_pa.spice
.include spice/pa_match_in.spice
.include spice/pa_match_out.spice
.include fixture.inc

.param f0=2.44e9
.param edge={2/f0}

* stated drive, dBm available from 50 ohm, just past the input P1dB at every corner
.param pin_func=-5

vdd vdd 0 {vdd}
vl vddl 0 {vddl}
rload out 0 50

* enable at 50 ns
vpd pd_drive 0 pwl(0 {vddl} 50n {vddl} 50.1n 0)

* tone from 800 ns, once vbp has settled (about 100 ns with the driver's PMOS gate cap)
venv env 0 pwl(0 0 800n 0 {800n+edge} {sqrt(0.4*pwr(10, pin_func/10))})
brf src_open 0 V = v(env)*sin(2*pi*{f0}*time)
rsrc src_open rfin 50

.control
shell rm -f idle.txt tone.txt bias.txt
set wr_singlescale
set wr_vecnames
save src_open out pd xdut.g1 xdut.vbp
tran 10.24590164p 1000n 0 10.24590164p
set run_plot = $curplot

* idle output, 690 to 790 ns
setplot new
compose time start=690n stop=790n step=10.24590164p
setscale time
let out = interpolate({$run_plot}.out)
wrdata idle.txt out

* tone, last 10 cycles
setplot new
compose time start=995.8n stop=1000n step=10.24590164p
setscale time
let src = interpolate({$run_plot}.src_open)
let out = interpolate({$run_plot}.out)
wrdata tone.txt src out

* bias from before the enable edge until the tone
setplot new
compose time start=40n stop=790n step=0.1n
setscale time
let pd = interpolate({$run_plot}.pd)
let g1 = interpolate({$run_plot}.xdut.g1)
let vbp = interpolate({$run_plot}.xdut.vbp)
wrdata bias.txt pd g1 vbp
.endc
