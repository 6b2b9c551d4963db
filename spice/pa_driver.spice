* pa_driver: resistive-feedback inverter driving the bottom gate g1

.subckt pa_driver vddl rfin pd pd_hold low_f vbp vdrv hg g1 g1b vss

* input blocks, large next to the gates they drive
* The Metal5 plates, about 7 aF/um2 to the substrate, sit on rfin, which the source drives.
XCN feedback rfin cap_cmim w=44u l=44u
XCP inp rfin cap_cmim w=56u l=56u

* inverter, sized at ss_cold for gain into Cc and M1's gate
* MOS junction areas are left to the kit's models, which compute them when as and ad are 0
* The NMOS self-bias through Rf, and 96 um in all keeps their Miller load small. The PMOS copy
* the 2 um vbp diode at 96:1 in all, about 4 mA.
* Split 3:5, A on out and B on out_b. Only A closes the loop through Rf, and B copies A's bias
* from the same gates. A has 3/8 of the inverter for 40/144 of M1 and of Cc, so g1 swings about
* 1.3 times g1b at small signal (1.27 in the model bench's driver run at tt). Both parts add up
* to the unsplit inverter in the full range.
XMN out in vss vss sg13_lv_nmos w=36u l=0.13u ng=9
XMP out inp vdrv vdrv sg13_lv_pmos w=72u l=0.13u ng=18
XMNB out_b in vss vss sg13_lv_nmos w=60u l=0.13u ng=15
XMPB out_b inp vdrv_b vdrv_b sg13_lv_pmos w=120u l=0.13u ng=30

* B part off in the reduced range, switched from the fast end of pa_bias's low filter, before
* g1b's clamp
* XSB cuts XMPB's supply from vdrv. Its source is on the driver rail, so at ss_cold it still has
* vdrv of gate drive (0.99 V at ss_cold). At 600 um vdrv_b sits 11 mV under vdrv at tt and ss_hot.
* ss_hot is in drop-out, so that is drive lost into g1b.
XSB vdrv_b low_f vdrv vdrv sg13_lv_pmos w=600u l=0.13u ng=120
* XOB holds out_b at vss so that XCCB carries no drive. At 10 um out_b dipped to -0.23 V through
* the gate overlaps at 6 dBm in, g1b followed it, and XMPB pumped the floating vdrv_b down to
* -0.14 V, which would put vddl plus 0.14 V across XSB. At 40 um the dip is about -0.1 V.
XOB out_b low_f vss vss sg13_hv_nmos w=40u l=0.45u ng=4
* 25 kohm keeper: vdrv_b idles near 0.7 V, and under the stress drive it fell to about 0.2 V at
* ss_cold with 1.98 V, which leaves XSB at 1.15 V or less in every range change run. It passes
* about 15 uA in the reduced range. Past the stress drive vdrv_b still falls, to -0.06 V at 6 dBm
* in at ss_hot.
XRK vdrv vdrv_b vss rppd w=0.5u l=48u b=0

* feedback and gate resistor
XRF out feedback vss rppd w=2u l=22u b=0
* 20 ohm in series with XMN's gate: a pole past 50 GHz, and the known element that the loop bench measures T across
XRG feedback in vss rppd w=10u l=0.5u b=0

* XMP gate bias, 20 kohm
XRP vbp inp vss rppd w=0.5u l=38u b=0

* header, the pass device of the driver rail
* pa_bias's regulator drives hg and holds vdrv at its target.
* 400 um: at ss_hot, where the rail drops out at vddl, every mV it keeps is drive into g1
XMH vdrv hgate vddl vddl sg13_lv_pmos w=400u l=0.13u ng=80
* 1 kohm, the known element at which the loop bench cuts the rail loop
XRG2 hg hgate vss rppd w=0.5u l=2u b=0
* 300 kohm to pd: the header is on until the bias is up. In power-down pa_bias pulls hg to vddl.
XRH hg pd vss rppd w=0.5u l=580u b=0

* 20 pF holds vdrv through the RF cycle
* one of the two behind XSB, so that B's RF current does not pass the switch
XCD1 vdrv vss cap_cmim w=82u l=82u
XCD2 vdrv_b vss cap_cmim w=82u l=82u

* power-down
* The clamp shorts rfin, not the inverter input, because XCP would still carry the drive to inp.
* The clamp's gate follows pa_bias's pd_hold, filtered over about 30 ns, because cutting the
* drive at once kicks the drain through the choke and put M3 at 1.289 V at ss_cold with 1.98 V.
XRC pd_hold pdc vss rppd w=0.5u l=115u b=0
XCC2 pdc vss cap_cmim w=18u l=18u
XMC rfin pdc vss vss sg13_hv_nmos w=320u l=0.45u ng=32
* In power-down out would sit near 0 V under XMP's gate at vddl. About 2 uA through XRU lifts it to 0.15 V or more.
XRU vdrv out vss rppd w=0.5u l=577u b=0
XMK vddl vddl vdrv vss sg13_lv_nmos w=1u l=0.13u ng=1

* coupling to g1 and g1b, 1.94 and 5.06 pF, split 40:104 like M1
* Rb (Cc + Cg) stays near 10 ns in each segment, and the driver loses only about 1.5 dB in the
* divider onto the gates. The Metal5 plates, about 12 and 31 fF to the substrate, sit on out and
* out_b, where the inverter drives them.
XCC g1 out cap_cmim w=35.8u l=35.8u
XCCB g1b out_b cap_cmim w=57.8u l=57.8u

* estimated wire loads, to remove once the block is drawn
* rfin, out and out_b carry the Metal5 plates of XCN and XCP (48 fF), XCC and XCCB besides their
* routes. g1 and g1b hold the routes from XCC and XCCB to the stack's gate buses.
XW1 rfin vss cparasitic c=60f
XW2 feedback vss cparasitic c=5f
XW3 in vss cparasitic c=5f
XW4 inp vss cparasitic c=5f
XW5 out vss cparasitic c=35f
XW5B out_b vss cparasitic c=35f
XW6 g1 vss cparasitic c=20f
XW6B g1b vss cparasitic c=20f

.ends pa_driver
