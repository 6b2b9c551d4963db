* drive levels of the reduced range's sweep
* 1 dB apart from -16 to -10 dBm, where the reduced range passes 0 dBm output at every corner, so
* the power there is read between neighbouring steps. From -8.5 dBm up as in the power sweep.

.param lead_steps=9
.param sweep_count=16

vsweep env_sweep 0 pwl(0 0
+ {step_start(0)+edge} {avail(-30)} {step_start(1)} {avail(-30)}
+ {step_start(1)+edge} {avail(-24)} {step_start(2)} {avail(-24)}
+ {step_start(2)+edge} {avail(-16)} {step_start(3)} {avail(-16)}
+ {step_start(3)+edge} {avail(-15)} {step_start(4)} {avail(-15)}
+ {step_start(4)+edge} {avail(-14)} {step_start(5)} {avail(-14)}
+ {step_start(5)+edge} {avail(-13)} {step_start(6)} {avail(-13)}
+ {step_start(6)+edge} {avail(-12)} {step_start(7)} {avail(-12)}
+ {step_start(7)+edge} {avail(-11)} {step_start(8)} {avail(-11)}
+ {step_start(8)+edge} {avail(-10)} {step_start(9)} {avail(-10)}
+ {step_start(9)+edge} {avail(-8.5)} {step_start(10)} {avail(-8.5)}
+ {step_start(10)+edge} {avail(-7)} {step_start(11)} {avail(-7)}
+ {step_start(11)+edge} {avail(-5.5)} {step_start(12)} {avail(-5.5)}
+ {step_start(12)+edge} {avail(-4)} {step_start(13)} {avail(-4)}
+ {step_start(13)+edge} {avail(-2.5)} {step_start(14)} {avail(-2.5)}
+ {step_start(14)+edge} {avail(-1)} {step_start(15)} {avail(-1)}
+ {step_start(15)+edge} {avail(2)} {step_start(16)} {avail(2)})
