* loop: driver loop gain by current injection around the gate resistor XRG
.include spice/appian_pa.spice
.include spice/pa_match_in.spice
.include spice/pa_match_out.spice

* rails
vdd vdd 0 {vdd}
vl vddl 0 {vddl}

.include fixture.inc

* enabled, 50 ohm source and load, no drive
vpd pd_drive 0 dc 0
vrf source 0 dc 0
rrf source rfin 50
rload out 0 50

* injections at both ends of XRG, one at a time
iinjf 0 xdut.xdriver.feedback dc 0 ac 0
iinjg 0 xdut.xdriver.in dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=16

* the gate takes no current at 1 Hz, so this reads XRG alone
alter @iinjg[acmag] = 1
ac lin 1 1 1
let feedback = v(xdut.xdriver.feedback)
let gate = v(xdut.xdriver.in)
wrdata loop_dc.txt feedback gate

ac dec 50 10meg 20g
let feedback = v(xdut.xdriver.feedback)
let gate = v(xdut.xdriver.in)
wrdata loop_b.txt feedback gate

alter @iinjg[acmag] = 0
alter @iinjf[acmag] = 1
ac dec 50 10meg 20g
let feedback = v(xdut.xdriver.feedback)
let gate = v(xdut.xdriver.in)
wrdata loop_a.txt feedback gate
.endc

.end
