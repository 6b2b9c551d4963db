* pa_bias: class-AB bias for M1, vbp and the rail regulator for the driver, power-down switches

.subckt pa_bias vddl iref pd low ref ref_b pd_rc pd_hold low_f low_s vbp vdrv hg vss

* junction areas and perimeters are left unset, so the kit's MOS models compute them

* pd filter
* about 35 ns with the 80 um switch's gate, longer with the 160 um one (not measured again): the
* rail below turns on over about 10 ns or more, slowly
* enough that ref (still at vss after power-down) catches up before XMO sees the whole rail
XRF pd pd_rc vss rppd w=0.5u l=115u b=0
XCF pd_rc vss cap_cmim w=18u l=18u

* low filter, in two stages so that the range changes in order
* low_f switches the B inverter's supply and output, and clamps g1b through XLB2, over about
* 130 ns (by hand, with the gates it drives), far slower than the rail loop, which crosses at 29 to
* 40 MHz. At 0.5 pF the switched inverter's 2.5 mA left the rail in 80 ns, vdrv overshot by about
* 55 mV and the inverter PMOS reached 1.33 V at ss_cold with 1.98 V (schematic). low_s follows low_f by a few
* hundred ns and holds XLB, so g1b is let go only once the B inverter drives out_b again.
XRL1 low low_f vss rppd w=0.5u l=115u b=0
XCL1 low_f vss cap_cmim w=27u l=27u
XRL2 low_f low_s vss rppd w=0.5u l=580u b=0
XCL2 low_s vss cap_cmim w=18u l=18u

* switched rail
* 160 um: under 45 mV drop at ss_cold with the reference at 3 times the bench current, keeps
* iref near 0.45 V
XSW vddl_sw pd_rc vddl vddl sg13_hv_pmos w=160u l=0.4u ng=16

* mirror, 10 um fingers
* l=1u: low Vth keeps iref's headroom, long enough that the three outputs match
XMD iref iref vddl_sw vddl_sw sg13_lv_pmos w=40u l=1u ng=4
* one output for each segment of M1, each 1.5 times the bench current into its two reference
* fingers in pa_stack, so each segment idles as with 3/4 of the bench current into one finger
* In the reduced range XMOB's 75 uA runs to vss through Rb_b and the g1b clamp, about 0.09 mW,
* so the mirror needs no switch.
XMO ref iref vddl_sw vddl_sw sg13_lv_pmos w=60u l=1u ng=6
XMOB ref_b iref vddl_sw vddl_sw sg13_lv_pmos w=60u l=1u ng=6
* 1:1 copy for vbp
XMV copy_ref iref vddl_sw vddl_sw sg13_lv_pmos w=40u l=1u ng=4

* vbp diode
* It sits on the driver rail itself, so XMP's |Vgs| tracks it whatever the regulator does.
* the driver's PMOS copies this device by width ratio, so its size is fixed by the interface
XBD vbp vbp vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
* 234 kohm typ, 208 kohm at bcs: takes about 2.5 uA of the copy's current off the diode
XRU vddl vbp vss rppd w=0.5u l=460u b=0
* In power-down XVS ties vbp to vdrv, so the inverter's PMOS has under 0.1 V of gate drive 50 ns
* after the edge. vbp left to XRU took over 1 us, and XMP kept the rail conducting into XMN.
XVS vbp vddl_sw vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1

* copy of the bench current
* hv cascode gated by the switched rail. In power-down it holds the whole rail off
* the lv copy and cuts its leakage, so vbp reaches vddl.
* 40 um: passes the copy with 0.14 V across it at ss_cold, where vbp is only 0.34 V
XCAS vbp vddl_sw copy_drain vss sg13_hv_nmos w=40u l=0.45u ng=8
* l=1u: little DIBL, the copy's Vds runs from 0.2 to 0.57 V
XVD copy_ref copy_ref vss vss sg13_lv_nmos w=10u l=1u ng=2
XCPY copy_drain copy_ref vss vss sg13_lv_nmos w=10u l=1u ng=2

* PTAT current, about 20 uA at 27 C
* XC1 and XC2 hold XB2's drain at XB1's, so the current does not follow vddl
XB1 nb1 nb1 vss vss sg13_lv_nmos w=120u l=3u ng=12
XB2 nb2 nb1 nr vss sg13_lv_nmos w=480u l=3u ng=48
XC1 nc1 nc1 nb1 vss sg13_lv_nmos w=20u l=1u ng=2
XC2 nc2 nc1 nb2 vss sg13_lv_nmos w=20u l=1u ng=2
XB3 nc2 nc2 vddl_sw vddl_sw sg13_lv_pmos w=10u l=4u ng=1
XB4 nc1 nc2 vddl_sw vddl_sw sg13_lv_pmos w=10u l=4u ng=1
* 1.9 kohm of rppd and 0.7 kohm of rsil, each at least 1 um wide
* rsil rises when hot and gives the rail the temperature slope that it needs. The first cut had
* a fifth of rhigh here, which raised the fast corners' rail, and now the cascode on XNS does
* that work.
XR1 nr nr3 vss rppd w=1u l=7u b=0
XR3 nr3 vss vss rsil w=1u l=100u b=0

* start-up
* With nb1 low, XSU pulls the PMOS diode down until the loop takes over.
XRSU vddl_sw su vss rhigh w=0.5u l=735u b=0
XSD su nb1 vss vss sg13_lv_nmos w=10u l=2u ng=1
XSU nc2 su vss vss sg13_lv_nmos w=1u l=1u ng=1

* driver rail target
* The string from vdrv carries the PTAT current at balance, so vdrv sits a PTAT drop above a diode
* at the inverter NMOS's Vgs. The inverter then keeps about 0.25 V of headroom above its own bias
* when cold and 0.35 V when hot, which holds the stack's swing at 1.98 V and still lets the rail
* drop out at vddl at ss_hot.
* XREP and XMX run in weak inversion, so undegenerated their mismatch moved vdrv by 40 to 50 mV
* sigma at ss_cold. Half of the string's resistance now sits under XREP's source, with an equal
* resistor under XMX's, which takes about 0.2 V and leaves vdrv about 11 mV sigma. The target
* itself does not move, because the string still holds the same resistance.
* XREP and XMX are to be drawn interdigitated, with XRD1 and XRD2 beside each other.
XRS1 vdrv x vss rppd w=1u l=55u b=0
XREP x x s1 vss sg13_lv_nmos w=8u l=0.13u ng=4
XRD1 s1 sx vss rppd w=1u l=46.5u b=0
* XSS opens the string once the switched rail falls, because the keeper still holds vdrv in
* power-down. Gating it with pd instead would pull hg to vss for a moment and put the whole rail
* on the header's gate.
XSS sx vddl_sw vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* comparator
* The string current, mirrored up, against a copy of the PTAT current: hg rises and the header
* closes as vdrv passes its target. Below it XNS pulls hg to vss and the header is fully on.
* XPD and XPO sit on vddl, not on the switched rail, so hg cannot forward-bias their wells in
* power-down.
XMX px x s2 vss sg13_lv_nmos w=8u l=0.13u ng=4
XRD2 s2 sx vss rppd w=1u l=46.5u b=0
XPD px px vddl vddl sg13_lv_pmos w=10u l=2u ng=1
XPO hg px vddl vddl sg13_lv_pmos w=10u l=2u ng=1
* XCS holds XNS's drain near XB1's, as XC1 does for XB2. Without it XNS passed 21% more from
* vddl = 1.08 to 1.32 V as hg rose, and the degenerated string no longer cancelled that.
XCS nw nc1 ns vss sg13_lv_nmos w=20u l=1u ng=2
XNS ns nb1 vss vss sg13_lv_nmos w=120u l=3u ng=12

* header off in power-down
* XNS still leaks about 1.3 uA at ff_hot with nb1 at vss, which held hg near 0.97 V against XRH
* and left the header passing tens of uA. XNW cuts it off hg with the switched rail, and XHU
* pulls hg to vddl within about 50 ns of the edge. XNW sits on the drain side and is wide
* because XNS runs in weak inversion: 1.4 mV under its source cost 4% of its current and 23 mV
* of vdrv. At 80 um vdrv moves by under 1.5 mV.
XNW hg vddl_sw nw vss sg13_lv_nmos w=80u l=0.13u ng=16
XHU hg vddl_sw vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1

* enable hold
* pd_hold holds rfin and M1's references at vss after pd falls, until the driver rail has
* settled. The PTAT core, and with it the rail's target, starts 90 to 240 ns after pd falls, and
* until then the comparator keeps the header off while the biased inverter draws on vdrv. The header
* then comes on hard and vdrv overshoots, which the stack must not see with its gate and its drive
* let go.
* XHP charges pd_hold whenever the switched rail is down. Once the PTAT core runs, XHN, a copy of
* its current, ramps pd_hold down, and the clamps let go gradually 105 to 160 ns after the header
* has come on.
XHP pd_hold vddl_sw vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
* 24 um sets the ramp with pd_hold's 0.5 pF and, behind XRC in pa_driver, pdc's capacitance.
* It leaks about 0.5 uA in power-down at ff_hot. A switch under it, gated by the switched rail,
* cut that but left the operating point at ss_cold to ngspice's transient fallback.
XHN pd_hold nb1 vss vss sg13_lv_nmos w=24u l=3u ng=1
XCH pd_hold vss cap_cmim w=18u l=18u

* reference clamps
* pa_stack's 2 um clamps on g1 and g1b only hold against leakage, because the mirror is off in
* power-down. Once it runs they leave g1 near 0.3 V, so each reference is held with its 75 uA.
XHR ref pd_hold vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XHRB ref_b pd_hold vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* estimated wire loads, removed once the block is drawn
XWR ref vss cparasitic c=10f
XWRB ref_b vss cparasitic c=10f
XWL1 low_f vss cparasitic c=10f
XWL2 low_s vss cparasitic c=10f
XWB vbp vss cparasitic c=10f
XWH hg vss cparasitic c=10f
XWP pd_hold vss cparasitic c=10f
XWI iref vss cparasitic c=10f

.ends pa_bias
