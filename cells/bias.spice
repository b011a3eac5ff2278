* bias distribution
.subckt bias VDDA VSS IREF TAIL BP BN BD ENA ENA_N
* REFERENCE
* Two short-channel devices in series open the IREF pin while off. One alone leaks
* 8.6 nA from the pin at fast_hot, the stack 1.8 nA.
xswr1 IREF ENA swr VSS sg13_lv_nmos w=2u l=0.13u ng=1
xswr2 swr ENA BN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdn BN BN VSS VSS sg13_lv_nmos w=4u l=4u ng=2 ; reference diode, two 2u/4u units at 0.5 uA
xoffn BN ENA_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; BN low while off

* PMOS BIAS
xsnk pg BN VSS VSS sg13_lv_nmos w=8u l=4u ng=4 ; four units, 2 uA into the PMOS diode
xswp BP ENA swp VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked, BP is at VDDA while off
xswp2 swp ENA pg VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdp BP BP VDDA VDDA sg13_lv_pmos w=20u l=1u ng=2 ; PMOS diode, two 10u/1u units at 1 uA
* BP is pulled up slowly when the macro turns off. A fast edge couples through the
* mirror gates into the nodes behind the enable switches and lifts them 0.25 V above
* their wells at slow_cold.
xoffp BP ENA VDDA VDDA sg13_lv_pmos w=0.15u l=2u ng=1 ; weak, BP reaches VDDA in about 0.5 us

* TAIL
* 10 uA (8 uA for the pair, 2 uA for vgen's replica) in weak inversion, W/L 100,
* so that 0.1 V of VSD is enough at VCM = VDDA
xtl tl BP VDDA VDDA sg13_lv_pmos w=100u l=1u ng=10
xswt TAIL ENA_N tl VDDA sg13_lv_pmos w=10u l=0.26u ng=1 ; enable, twice the shortest length: a third of the leakage

* DAC REFERENCE FEED
* The input-referred LSB is the DAC current over the pair's bulk gm, and that gm is
* about constant under a PTAT tail, so a PTAT feed alone grows the held correction by
* a fifth at fast_hot. Most of the feed is therefore the VGS of a long NMOS, biased
* near its zero-temperature point by one PTAT unit, across rppd, which moves a few
* percent over the corners. A sixth is still a plain PTAT copy, which tilts the sum
* towards the offset of a flat input source.
xbd1 bf BP VDDA VDDA sg13_lv_pmos w=2.52u l=8u ng=1 ; PTAT part, about 45 nA
xswd BD ENA_N bf VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* VGS OVER R
xztcfeed ztc_feed BP VDDA VDDA sg13_lv_pmos w=20u l=2u ng=2 ; a unit's W/L at four times its area, for its match to the BP diode
xztcfeedsw ztc_gate ENA_N ztc_feed VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xztcoff ztc_gate ENA_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; follower off while off
xztcref ztc_gate ztc_top VSS VSS sg13_lv_nmos w=2u l=8u ng=1 ; W/L 0.25, near its zero-temperature point at 1.2 uA PTAT, 16 um2 for its VGS match
xztcfollow ztc_drain ztc_gate ztc_top VSS sg13_lv_nmos w=10u l=1u ng=1 ; wide, so ztc_gate leaves the feed its headroom at slow_cold
xztcr1 ztc_top ztc_r1 VSS rppd w=0.5u l=95.2u ; eight legs, 397 kohm, a length that centres the DAC range at tt
xztcr2 ztc_r1 ztc_r2 VSS rppd w=0.5u l=95.2u
xztcr3 ztc_r2 ztc_r3 VSS rppd w=0.5u l=95.2u
xztcr4 ztc_r3 ztc_r4 VSS rppd w=0.5u l=95.2u
xztcr5 ztc_r4 ztc_r5 VSS rppd w=0.5u l=95.2u
xztcr6 ztc_r5 ztc_r6 VSS rppd w=0.5u l=95.2u
xztcr7 ztc_r6 ztc_r7 VSS rppd w=0.5u l=95.2u
xztcr8 ztc_r7 ztc_bottom VSS rppd w=0.5u l=95.2u
xztcrsw ztc_bottom ENA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xztcsw ztc_diode ENA ztc_drain VSS sg13_lv_nmos w=1u l=0.13u ng=1

* ZTC MIRROR, A QUARTER
xztcdiode ztc_diode ztc_diode VDDA VDDA sg13_lv_pmos w=20u l=2u ng=2 ; about 0.95 uA in weak inversion, 40 um2 for its match
* Two half-width units in series make the quarter. Four diode units would add 120 um2
* on ztc_diode, which the leg's 1 uA discharges at turn-on, and BD settled 0.3 us later
* at slow_cold and 105 C.
xztcm1 ztc_m1 ztc_diode VDDA VDDA sg13_lv_pmos w=10u l=2u ng=1
xztcm2 ztc_out ztc_diode ztc_m1 VDDA sg13_lv_pmos w=10u l=2u ng=1
xswz BD ENA_N ztc_out VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xoffd BD ENA_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; BD low while off

* WIRE ESTIMATES
xcw1 BP VSS cparasitic c=30f ; estimate: BP to the tail and stage2
xcw2 BN VSS cparasitic c=30f ; estimate: BN to vgen and stage2
xcw3 BD VSS cparasitic c=20f ; estimate
xcw4 TAIL VSS cparasitic c=20f ; estimate
xcw5 swr VSS cparasitic c=2f ; estimate
xcw6 swp VSS cparasitic c=2f ; estimate
xcw7 ztc_gate VSS cparasitic c=5f ; estimate
xcw8 ztc_diode VSS cparasitic c=10f ; estimate: three gates
.ends bias
