* appian_pa: top level

.subckt appian_pa rfin drain vdd vddl iref pd vss
xstack drain g1 g2 g3 ref pd_rc vss pa_stack
xladder vdd g2 g3 vss pa_ladder
xbias vddl iref pd ref pd_rc vbp vdrv hg vss pa_bias
xdriver vddl rfin pd vbp vdrv hg g1 vss pa_driver
.ends appian_pa
