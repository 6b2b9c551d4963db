* pa_stack: three stacked sg13_lv NMOS with falling gate shunts

.subckt pa_stack drain g1 g2 g3 vss

* stack, identical devices
* 96 x 5 um: 1/gm near a third of the 40 ohm load line, so M1's share of the swing stays near a third
XM1 d1 g1 vss vss sg13_lv_nmos w=480u l=0.13u ng=96
XM2 d2 g2i d1 vss sg13_lv_nmos w=480u l=0.13u ng=96
XM3 drain g3i d2 vss sg13_lv_nmos w=480u l=0.13u ng=96

* gate stoppers
* about 25 ohm of rppd: damps the gate loop, small next to Cgs's reactance at 2.44 GHz
XR2 g2 g2i vss rppd w=10u l=0.8u b=0
XR3 g3 g3i vss rppd w=10u l=0.8u b=0

* gate shunts
* 2.4 pF and 0.29 pF. C3 is no larger because M3 takes the largest share at ss_cold with 1.98 V
* and peaks at 1.29 V there; at tt the fundamental Vds at P1dB are 0.38, 0.34 and 0.26 V.
XC2 g2 vss cap_cmim w=40u l=40u
XC3 g3 vss cap_cmim w=14u l=14u

.ends pa_stack
