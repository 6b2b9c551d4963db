* appian_pa: top level

* low high selects the reduced range: the B segments of M1 and of the driver are off
.subckt appian_pa rfin drain vdd vddl iref pd low vss
xstack drain g1 g1b g2 g3 ref ref_b pd_rc low_f low_s vss pa_stack
xladder vdd g2 g3 vss pa_ladder
xbias vddl iref pd low ref ref_b pd_rc pd_hold low_f low_s vbp vdrv hg vss pa_bias
xdriver vddl rfin pd pd_hold low_f vbp vdrv hg g1 g1b vss pa_driver
.ends appian_pa
