* drive levels of the power sweep, -30 to -10 dBm held for lead_cycles, then 1.5 dB apart from -8.5 dBm

.param lead_steps=4
.param sweep_count=11

vsweep env_sweep 0 pwl(0 0
+ {step_start(0)+edge} {avail(-30)} {step_start(1)} {avail(-30)}
+ {step_start(1)+edge} {avail(-24)} {step_start(2)} {avail(-24)}
+ {step_start(2)+edge} {avail(-13)} {step_start(3)} {avail(-13)}
+ {step_start(3)+edge} {avail(-10)} {step_start(4)} {avail(-10)}
+ {step_start(4)+edge} {avail(-8.5)} {step_start(5)} {avail(-8.5)}
+ {step_start(5)+edge} {avail(-7)} {step_start(6)} {avail(-7)}
+ {step_start(6)+edge} {avail(-5.5)} {step_start(7)} {avail(-5.5)}
+ {step_start(7)+edge} {avail(-4)} {step_start(8)} {avail(-4)}
+ {step_start(8)+edge} {avail(-2.5)} {step_start(9)} {avail(-2.5)}
+ {step_start(9)+edge} {avail(-1)} {step_start(10)} {avail(-1)}
+ {step_start(10)+edge} {avail(2)} {step_start(11)} {avail(2)})

