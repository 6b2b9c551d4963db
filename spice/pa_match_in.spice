* pa_match_in: input match, lumped, Q = 10 at 2.44 GHz (testbench fixture)

.subckt pa_match_in in rfin vss

* series C from the 50 ohm side
CS in ncs 1.3p
RCS ncs rfin 5.02

* shunt L at the driver, also the DC return of rfin
LSH rfin nsh 3.6n
RSH nsh vss 5.52

.ends pa_match_in
