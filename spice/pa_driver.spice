* pa_driver: resistive-feedback inverter driving the bottom gate g1

.subckt pa_driver vddl rfin pd vbp vdrv hg g1 vss

* input blocks, large next to the gates they drive
* The Metal5 plates, about 7 aF/um2 to the substrate, sit on rfin, which the source drives.
XCN feedback rfin cap_cmim w=44u l=44u
XCP inp rfin cap_cmim w=56u l=56u

* inverter, sized at ss_cold for gain into Cc and M1's gate
* MOS junction areas are left to the kit's models, which compute them when as and ad are 0
* XMN self-biases through Rf; 96 um keeps its Miller load small
XMN out in vss vss sg13_lv_nmos w=96u l=0.13u ng=24
* XMP copies the 2 um vbp diode at 96:1, about 4 mA
XMP out inp vdrv vdrv sg13_lv_pmos w=192u l=0.13u ng=48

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
XCD1 vdrv vss cap_cmim w=82u l=82u
XCD2 vdrv vss cap_cmim w=82u l=82u

* power-down
* The clamp shorts rfin, not the inverter input, because XCP would still carry the drive to inp.
* The clamp's gate is filtered over about 30 ns, because cutting the drive at once kicks the
* drain through the choke and put M3 at 1.289 V at ss_cold with 1.98 V.
XRC pd pdc vss rppd w=0.5u l=115u b=0
XCC2 pdc vss cap_cmim w=18u l=18u
XMC rfin pdc vss vss sg13_hv_nmos w=320u l=0.45u ng=32
* In power-down out would sit near 0 V under XMP's gate at vddl. About 2 uA through XRU lifts it to 0.15 V or more.
XRU vdrv out vss rppd w=0.5u l=577u b=0
XMK vddl vddl vdrv vss sg13_lv_nmos w=1u l=0.13u ng=1

* coupling to g1, 7 pF: Rb (Cc + Cg1) stays near 10 ns with Rb at 1.2 kohm and Cg1 near 1.4 pF
* extracted, so the driver loses only about 1.5 dB in the divider onto g1
* Its Metal5 plate, about 41 fF to the substrate, is on out, where the inverter drives it.
XCC g1 out cap_cmim w=68u l=68u

* estimated wire loads, to remove once the block is drawn
* rfin and out carry the Metal5 plates of XCN and XCP (48 fF) and of XCC (41 fF) besides their
* routes. g1 holds the route from XCC to the stack's gate bus.
XW1 rfin vss cparasitic c=60f
XW2 feedback vss cparasitic c=5f
XW3 in vss cparasitic c=5f
XW4 inp vss cparasitic c=5f
XW5 out vss cparasitic c=55f
XW6 g1 vss cparasitic c=20f

.ends pa_driver
