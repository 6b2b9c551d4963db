* pa_ladder: gate bias for the upper stack devices

.subckt pa_ladder vdd g2 g3 vss

* g3 sits one small drop under vdd, so M3 keeps only its own Vgs
XRT vdd g3 vss rppd w=0.5u l=27u b=0

* equal halves, so g2 follows (vdd + Vgs)/2
XRM g3 g2 vss rppd w=0.5u l=260u b=0
XRB g2 bot vss rppd w=0.5u l=260u b=0

* diode at M2's current density, so the split tracks Vgs over the corners
XMD bot bot vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1

.ends pa_ladder
