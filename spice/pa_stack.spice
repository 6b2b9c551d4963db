* pa_stack: three stacked sg13_lv NMOS with falling gate shunts

.subckt pa_stack drain g1 g2 g3 vss

* stack, identical devices
* 144 x 5 um: the 0.4 V that g1 swings at ss_hot must give about 22 mA of fundamental
XM1 d1 g1 vss vss sg13_lv_nmos w=720u l=0.13u ng=144
XM2 d2 g2i d1 vss sg13_lv_nmos w=720u l=0.13u ng=144
XM3 drain g3i d2 vss sg13_lv_nmos w=720u l=0.13u ng=144

* gate stoppers
* about 25 ohm of rppd: damps the gate loop, small next to Cgs's reactance at 2.44 GHz
XR2 g2 g2i vss rppd w=10u l=0.8u b=0
XR3 g3 g3i vss rppd w=10u l=0.8u b=0

* gate shunts
* 6 pF and 0.54 pF, centred for 1.62 V with the extracted core, where M1 and M2 idle at about
* 0.45 V and M3 at its own Vgs. A larger C3 puts more swing on M3 at ss_cold with 1.98 V, where
* it already peaks highest (0.6 pF took it to 1.30 V).
XC2 g2 vss cap_cmim w=63u l=63u
XC3 g3 vss cap_cmim w=19u l=19u

.ends pa_stack
