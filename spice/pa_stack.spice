* pa_stack: three stacked sg13_lv NMOS with falling gate shunts

.subckt pa_stack drain g1 g1b g2 g3 ref ref_b pd_rc low_f low_s vss

* stack, identical devices
* 144 x 5 um: the 0.4 V that g1 swings at ss_hot must give about 22 mA of fundamental
* M1 in two segments, 40 fingers on g1 (A) and 104 on g1b (B). In the reduced range g1b sits at
* vss and A alone is driven, by 3/8 of the inverter, so g1 swings more for the same input and
* the reduced range compresses 1.0 to 2.5 dB of drive after the full range at 1.98 V and 1.32 V.
* With the driver split like M1 it compressed 3.3 dB later, and the full range went past 1.32 V at
* that drive. 36 fingers left the reduced P1dB near 2.9 dBm at ss_hot, estimated for the drawn
* core; 40 add about 0.12 mW at 0 dBm output by hand.
XM1 d1 g1 vss vss sg13_lv_nmos w=200u l=0.13u ng=40
XM1B d1 g1b vss vss sg13_lv_nmos w=520u l=0.13u ng=104
XM2 d2 g2i d1 vss sg13_lv_nmos w=720u l=0.13u ng=144
XM3 drain g3i d2 vss sg13_lv_nmos w=720u l=0.13u ng=144

* M1's references, 1:20 for A and 1:52 for B
* One finger of each at each end of M1's row, on its pitch and in its orientation, so each pair's
* centroid is the array's and each end sees the same neighbours. One finger alone in pa_bias had
* about 4.8 mV of sigma(Vth), some 7% of M1's idle current, and sat far from M1's heat and
* diffusion. Each pair is fed 75 uA, so both segments idle at the density of the unsplit 1:36.
XREFL ref ref vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XREFR ref ref vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XREFLB ref_b ref_b vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XREFRB ref_b ref_b vss vss sg13_lv_nmos w=5u l=0.13u ng=1
* dummies outside the reference fingers
XDUML vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XDUMR vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
* 0.5 pF on each reference holds it against the RF that comes back through Rb. Without the 1 pF
* of the unsplit design the diode rectified and g1 sank by about 85 mV with 0.37 V peak on g1.
* Their Metal5 plates are on vss.
XCR ref vss cap_cmim w=18.4u l=18.4u
XCRB ref_b vss cap_cmim w=18.4u l=18.4u

* feeds to g1 and g1b
* 4.3 and 1.66 kohm: Rb (Cc + Cg) stays near 10 ns in each segment, because Cc and the gate are
* split 40:104 like M1 (unsplit, 1.2 kohm and 7 pF)
XRB ref g1 vss rppd w=2u l=33.1u b=0
* ref_b has its own mirror output, so Rb_b hangs on no node that the A segment needs
XRBB ref_b g1b vss rppd w=2u l=12.7u b=0

* power-down clamps
* 2 um: hold g1 and g1b at vss in power-down, and M1 fades out over more than 10 ns
XCL g1 pd_rc vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XCLB g1b pd_rc vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* g1b range clamps
* XLB2 on the fast end of pa_bias's low filter clamps g1b as soon as the B inverter stops, and
* XLB on the slow end lets it go only once the B inverter drives out_b again and Cc_b has charged.
* With a 20 um slow clamp alone g1b sat near its bias, undriven, for about the first 300 ns of the
* reduced range, and on the way back its mean overshot, which put 1.43 V on M3 at ss_cold with
* 1.98 V (schematic), 1.51 V with a slower low_s. XLB at 60 um and XLB2 were run together, so
* which of the two removed the overshoot is not known.
* XLB also sinks ref_b's 75 uA through Rb_b, so ref_b sat near 0.12 V with the 20 um clamp and
* XMOB's Vds stays under 1.2 V.
XLB g1b low_s vss vss sg13_hv_nmos w=60u l=0.45u ng=6
XLB2 g1b low_f vss vss sg13_hv_nmos w=20u l=0.45u ng=2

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
