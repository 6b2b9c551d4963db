appian_pa reduced range: power sweep with low high, then both changes of range and power-down under drive

.include spice/appian_pa.spice
.include spice/pa_match_in.spice
.include spice/pa_match_out.spice
.include fixture.inc

vdd vdd 0 {vdd}
vl vddl 0 {vddl}
rload out 0 50
.param lowsel=1

* pd from a 0/1 selector, so that the flip run can give it an edge
vpdsel pdsel 0 pwl(0 0 1 0)
bpd pd_drive 0 V = v(pdsel)*v(vddl)

* flip=1 adds the flip run at the sweep's stress drive
.param flip=0
.csparam flip_run={flip}

* flip run drive, relative to the stress drive
* 60 cycles 20 dB under it and 300 cycles 3 dB under it read the full range's compression at the
* reduced range's input P1dB. The full drive then holds from cycle 360 to the end.
vshape shape 0 pwl(0 0 {edge} 0.1 {60/f0} 0.1 {60/f0 + edge} 0.70795 {360/f0} 0.70795 {360/f0 + edge} 1)

.include range_levels.inc
.include sweep.inc

* flip run timing, in cycles of f0
* full range to 660, reduced to 1860, full to 3060, reduced to 4260, then power-down to 4860
* Each change of range is followed for 1200 cycles (490 ns), because the slow end of the low
* filter lets g1b go over a few hundred ns and g2 and g3 settle with about 200 ns.
.csparam rise_1={660/f0}
.csparam fall_1={1860/f0}
.csparam rise_2={3060/f0}
.csparam pd_edge={4260/f0}
.csparam flip_stop={4860/f0}
.csparam low_edge=0.5n

.control
if flip_run > 0
  let rise_1_end = rise_1 + low_edge
  let fall_1_end = fall_1 + low_edge
  let rise_2_end = rise_2 + low_edge
  let pd_edge_end = pd_edge + low_edge
  alter @vlowsel[pwl] = [ 0 0 $&rise_1 0 $&rise_1_end 1 $&fall_1 1 $&fall_1_end 0 $&rise_2 0 $&rise_2_end 1 ]
  alter @vpdsel[pwl] = [ 0 0 $&pd_edge 0 $&pd_edge_end 1 ]
  save xdut.low_f xdut.low_s vchoke#branch
  tran 10.24590164p $&flip_stop 0 10.24590164p
  .include stress.inc

  * the last 10 cycles of each window
  set run_plot = $curplot
  set appendwrite
  foreach window_end 60 360 660 1860 3060 4260 4860
    setplot new
    let time = (vector(405) + 40*$window_end - 404)*grid_step
    setscale time
    let src = interpolate({$run_plot}.src_open)
    let out = interpolate({$run_plot}.out)
    let idd = -interpolate({$run_plot}.vdd#branch)
    let iddl = -interpolate({$run_plot}.vl#branch)
    let g1b = interpolate({$run_plot}.xdut.g1b)
    let low_s = interpolate({$run_plot}.xdut.low_s)
    wrdata flip.txt src out idd iddl g1b low_s
    setplot $run_plot
  end
  unset appendwrite
end
.endc
