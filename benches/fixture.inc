* amplifier with its matches, bench current sink and pd source resistance

* range pin at vddl levels through 1 kohm, following vddl as it ramps; lowsel=1 selects the
* reduced range. A bench that changes range drives vlowsel with its own edges.
.param lowsel=0
vlowsel lowsel 0 pwl(0 {lowsel} 1 {lowsel})
blow low_drive 0 V = v(lowsel)*v(vddl)
rlow low_drive low 1k
xdut rfin_pin drain vdd vddl iref pd low 0 appian_pa
xmin rfin rfin_pin 0 pa_match_in

* the choke's feed passes an ammeter, so the stack current is seen apart from the ladder
vchoke vdd vdd_choke 0
xmout drain vdd_choke out 0 pa_match_out

* bench current, drawn out of iref by a low-voltage cascode mirror
* Both mirror devices sit at the same Vds under matched cascodes, so the pin gets 50 uA within
* 2% from 0.3 V up at every corner (iref sits near 0.33 V at ss_cold). vsink reads it.
ibench 0 nref 50u
ibias 0 ncas 50u
xmbias ncas ncas 0 0 sg13_lv_nmos w=4u l=2u ng=1
xcref nref ncas nmid 0 sg13_lv_nmos w=40u l=2u ng=8
xmref nmid nref 0 0 sg13_lv_nmos w=20u l=2u ng=4
vsink iref isink 0
xcsink isink ncas nsink 0 sg13_lv_nmos w=40u l=2u ng=8
xmsink nsink nref 0 0 sg13_lv_nmos w=20u l=2u ng=4

rpd pd_drive pd 1k
