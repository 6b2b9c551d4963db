* loop: driver and rail regulator loop gains by current injection around a known resistor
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

* injections at both ends of the driver's XRG, then of its header gate resistor XRG2
iinjf 0 xdut.xdriver.feedback dc 0 ac 0
iinjg 0 xdut.xdriver.in dc 0 ac 0
iinjrf 0 xdut.hg dc 0 ac 0
iinjrg 0 xdut.xdriver.hgate dc 0 ac 0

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

* rail regulator, from 10 kHz
alter @iinjf[acmag] = 0
alter @iinjrg[acmag] = 1
ac lin 1 1 1
let feedback = v(xdut.hg)
let gate = v(xdut.xdriver.hgate)
wrdata rail_dc.txt feedback gate

ac dec 50 10k 20g
let feedback = v(xdut.hg)
let gate = v(xdut.xdriver.hgate)
wrdata rail_b.txt feedback gate

alter @iinjrg[acmag] = 0
alter @iinjrf[acmag] = 1
ac dec 50 10k 20g
let feedback = v(xdut.hg)
let gate = v(xdut.xdriver.hgate)
wrdata rail_a.txt feedback gate
.endc

.end
