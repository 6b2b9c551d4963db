* pa_stack: three stacked sg13_lv NMOS with falling gate shunts

.subckt pa_stack drain g1 g2 g3 ref pd_rc vss

* stack, identical devices
* 144 x 5 um: the 0.4 V that g1 swings at ss_hot must give about 22 mA of fundamental
XM1 d1 g1 vss vss sg13_lv_nmos w=720u l=0.13u ng=144
XM2 d2 g2i d1 vss sg13_lv_nmos w=720u l=0.13u ng=144
XM3 drain g3i d2 vss sg13_lv_nmos w=720u l=0.13u ng=144

* M1's reference, 1:36
* Two fingers at each end of M1's row, on its pitch and in its orientation, so the pair's centroid
* is the array's and each end sees the same neighbours. One finger alone in pa_bias had about 4.8 mV
* of sigma(Vth), some 7% of M1's idle current, and sat far from M1's heat and diffusion.
XREFL ref ref vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XREFR ref ref vss vss sg13_lv_nmos w=10u l=0.13u ng=2
* dummies outside the reference fingers
XDUML vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XDUMR vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
* 1 pF holds ref against the RF that comes back through Rb. Without it the diode rectifies and
* g1 sinks by about 85 mV with 0.37 V peak on g1. Its Metal5 plate is on vss.
XCR ref vss cap_cmim w=26u l=26u

* feed to g1
* 1.2 kohm typ, 1.3 kohm at wcs and 85 C: Rb (Cc + Cg1) stays near 10 ns with Cc at 7 pF
XRB ref g1 vss rppd w=2u l=9.2u b=0

* g1 clamp
* 2 um: holds g1 at vss in power-down, and M1 fades out over more than 10 ns
XCL g1 pd_rc vss vss sg13_hv_nmos w=2u l=0.45u ng=1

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
