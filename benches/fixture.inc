* amplifier with its matches, bench current sink and pd source resistance

xdut rfin_pin drain vdd vddl iref pd 0 appian_pa
xmin rfin rfin_pin 0 pa_match_in

* the choke's feed passes an ammeter, so the stack current is seen apart from the ladder
vchoke vdd vdd_choke 0
xmout drain vdd_choke out 0 pa_match_out

* bench current, drawn out of iref by a kit mirror
ibench 0 nref 50u
xmref nref nref 0 0 sg13_lv_nmos w=20u l=1u ng=4
xmsink iref nref 0 0 sg13_lv_nmos w=20u l=1u ng=4

rpd pd_drive pd 1k
