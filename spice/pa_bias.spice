* pa_bias: class-AB bias for M1, vbp for the driver, power-down switches

.subckt pa_bias vddl iref pd g1 vbp vss

* junction areas and perimeters are left unset, so the kit's MOS models compute them

* pd filter
* about 35 ns with the switch's gate: the rail below turns on over about 10 ns, slowly
* enough that ref (still at vss after power-down) catches up before XMO sees the whole rail
XRF pd pd_rc vss rppd w=0.5u l=115u b=0
XCF pd_rc vss cap_cmim w=18u l=18u

* switched rail
* 80 um: under 45 mV drop at ss_cold, keeps iref near 0.45 V
XSW vddl_sw pd_rc vddl vddl sg13_hv_pmos w=80u l=0.4u ng=8

* mirror, 10 um fingers
* l=1u: low Vth keeps iref's headroom, long enough that the three outputs match
XMD iref iref vddl_sw vddl_sw sg13_lv_pmos w=40u l=1u ng=4
* 3 of 4 fingers: quiescent current inside 3 to 6 mA at every corner with M1 at 96 fingers
XMO ref iref vddl_sw vddl_sw sg13_lv_pmos w=30u l=1u ng=3
* 1:1 copy for vbp
XMV copy_ref iref vddl_sw vddl_sw sg13_lv_pmos w=40u l=1u ng=4

* reference for M1
* one of M1's fingers
XREF ref ref vss vss sg13_lv_nmos w=5u l=0.13u ng=1
* 1 pF holds ref against the RF that comes back through Rb. Without it the diode
* rectifies and g1 sinks by about 85 mV with 0.37 V peak on g1.
XCR ref vss cap_cmim w=26u l=26u

* feed to g1
* 2.0 kohm typ, 2.19 kohm at wcs and 85 C: Rb (Cc + Cg1) stays under 8.2 ns
* with Cc at 3 pF and Cg1 at 0.71 to 0.82 pF
XRB ref g1 vss rppd w=2u l=15u b=0

* g1 clamp
* 2 um: holds g1 at vss, and M1 fades out over more than 10 ns
XCL g1 pd_rc vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* vbp diode
* the driver's PMOS copies this device by width ratio, so its size is fixed by the interface
XBD vbp vbp vbs vbs sg13_lv_pmos w=2u l=0.13u ng=1
* 2.3 kohm, 96 times the driver's rail resistor at 1/96 of its current: the same drop
XRBS vddl vbs vss rppd w=1u l=8.8u b=0
* 234 kohm typ, 208 kohm at bcs: takes vbp to vddl in power-down
XRU vddl vbp vss rppd w=0.5u l=460u b=0

* copy of the bench current
* hv cascode gated by the switched rail. In power-down it holds the whole rail off
* the lv copy and cuts its leakage, so vbp reaches vddl.
* 40 um: passes the copy with 0.14 V across it at ss_cold, where vbp is only 0.34 V
XCAS vbp vddl_sw copy_drain vss sg13_hv_nmos w=40u l=0.45u ng=8
* l=1u: little DIBL, the copy's Vds runs from 0.2 to 0.57 V
XVD copy_ref copy_ref vss vss sg13_lv_nmos w=10u l=1u ng=2
XCPY copy_drain copy_ref vss vss sg13_lv_nmos w=10u l=1u ng=2

* estimated wire loads, removed once the block is drawn
XWG g1 vss cparasitic c=20f
XWB vbp vss cparasitic c=10f
XWI iref vss cparasitic c=10f

.ends pa_bias
