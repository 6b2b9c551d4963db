* the whole amplifier with its matches through the power bench's own drive sweep, which ends
* at the step where it has compressed

.include ../fixture.inc
vdd vdd 0 {vdd}
vl vddl 0 {vddl}
vpd pd_drive 0 0
rload out 0 50
vshape shape 0 dc 1

.include ../levels.inc
.include ../sweep.inc
