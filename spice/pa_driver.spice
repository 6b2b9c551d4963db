* pa_driver: resistive-feedback inverter driving the bottom gate g1

.subckt pa_driver vddl rfin pd vbp g1 vss

* input blocks, large next to the gates they drive
XCN rfin feedback cap_cmim w=44u l=44u
XCP rfin inp cap_cmim w=56u l=56u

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

* header and its gate divider, hg near 0.08 vddl when enabled
* 560 um: 15 mV drop at ss_cold, so XMP's |Vgs| stays close to the vbp diode's
XMH hdr hg vddl vddl sg13_lv_pmos w=560u l=0.13u ng=112
XRH1 vddl hg vss rppd w=0.5u l=340u b=0
XRH2 hg pd vss rppd w=0.5u l=31u b=0

* driver rail
* 24 ohm drops about 0.12 V at ff_hot's 5.5 mA, so a rail-to-rail swing on out stays near 1.2 V
* at vddl = 1.32 V. pa_bias's vbp diode sits behind 96 times this, so XMP's |Vgs| still tracks it.
XRS hdr vdrv vss rppd w=20u l=1.6u b=0
* 20 pF holds vdrv through the RF cycle, 3.3 ohm at 2.44 GHz against XRS
XCD1 vdrv vss cap_cmim w=82u l=82u
XCD2 vdrv vss cap_cmim w=82u l=82u

* power-down
* The clamp shorts rfin, not the inverter input, because XCP would still carry the drive to inp.
XMC rfin pd vss vss sg13_hv_nmos w=320u l=0.45u ng=32
* In power-down out would sit near 0 V under XMP's gate at vddl. About 2 uA through XRU lifts it to 0.15 V or more.
XRU vdrv out vss rppd w=0.5u l=577u b=0
XMK vddl vddl vdrv vss sg13_lv_nmos w=1u l=0.13u ng=1

* coupling to g1, 3.5 pF: Rb (Cc + Cg1) stays under 10 ns with Rb at 2.2 kohm and Cg1 at 0.8 pF
XCC out g1 cap_cmim w=48u l=48u

* estimated wire loads, to remove once the block is drawn
XW1 rfin vss cparasitic c=10f
XW2 feedback vss cparasitic c=5f
XW3 in vss cparasitic c=5f
XW4 inp vss cparasitic c=5f
XW5 out vss cparasitic c=10f

.ends pa_driver
