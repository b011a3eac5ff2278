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
* Four PMOS units in series give a quarter of a unit's current, about 0.29 uA, which
* sets the DAC unit near 19 nA (an LSB of 0.86 mV against the pair's bulk gm).
xbd1 bf1 BP VDDA VDDA sg13_lv_pmos w=10u l=1u ng=1
xbd2 bf2 BP bf1 VDDA sg13_lv_pmos w=10u l=1u ng=1
xbd3 bf3 BP bf2 VDDA sg13_lv_pmos w=10u l=1u ng=1
xbd4 bf BP bf3 VDDA sg13_lv_pmos w=10u l=1u ng=1
xswd BD ENA_N bf VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xoffd BD ENA_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; BD low while off

* WIRE ESTIMATES
xcw1 BP VSS cparasitic c=30f ; estimate: BP to the tail and stage2
xcw2 BN VSS cparasitic c=30f ; estimate: BN to vgen and stage2
xcw3 BD VSS cparasitic c=20f ; estimate
xcw4 TAIL VSS cparasitic c=20f ; estimate
xcw5 swr VSS cparasitic c=2f ; estimate
xcw6 swp VSS cparasitic c=2f ; estimate
.ends bias
