* second stage with Miller compensation and precharge
.subckt stage2 VDDA VSS RSN N1 X G BP BN ENA ENA_N PRE
* LOCAL ENABLES
* RUN = ENA and not PRE. The stage drives G only while RUN is high.
xpi PRE_N PRE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xni PRE_N PRE ni VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stacked, PRE_N is high while off
xni2 ni PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpa RUN_N ENA VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xpb RUN_N PRE_N VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xna RUN_N ENA na VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb na PRE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpr RUN RUN_N VDDA VDDA sg13_lv_pmos w=0.5u l=0.26u ng=1 ; twice the shortest length, RUN is low while off
xnr RUN RUN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* COMMON SOURCE
* W/L four times the load's at four times its current, same long channel, so that
* X sits at the load's VGS and the first stage has no systematic offset.
xcs G X cs VSS sg13_lv_nmos w=8u l=4u ng=1
xcsw cs RUN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; source switch, 2 mV at 16 uA

* LOAD
* 16 uA in weak inversion (W/L 160), so that G can rise to within 0.1 V of VDDA
xld ld BP VDDA VDDA sg13_lv_pmos w=160u l=1u ng=16
xldsw G RUN_N ld VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ; drain switch, 5 mV at 16 uA

* COMPENSATION
xrz G nz VSS rppd w=1u l=38u ; Rz 10 kohm, zero near the output pole
xcc X nz cap_cmim w=18u l=18u ; Cc 0.5 pF

* OFF STATE
* G is pulled to N1 rather than VDDA, so that the preset replica's drain never rises
* more than the shunt voltage above its well. MS then sits at VSG = 0 and leaks
* 6.8 nA at fast_hot, against 11.6 nA at 25 mV and 20.5 nA at 50 mV with G on RSN.
xgoff G ENA N1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xxoff X ENA_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* G PRESET
* One finger of MS with its well on RSN as for MS, at 2.5 uA (MS at 5 uA)
xrep pr pr RSN RSN sg13_lv_pmos w=10u l=1u ng=1
xprsn G PRE pr VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; transmission gate: G spans 0.4 V to 1.2 V
xprsp G PRE_N pr VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xsksw pr PRE sks VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked, pr sits at RSN while off
xsksw2 sks PRE sk VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsk sk BN VSS VSS sg13_lv_nmos w=10u l=4u ng=5 ; five bias units, 2.5 uA
xskhold sk PRE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeps BN's fall at turn-off from pulling the idle node below VSS
xprhold pr PRE RSN VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the idle replica's node at RSN, not floating

* X PRESET
* The G preset is fed from BN and pulls G down about 0.2 us before BP lets the X
* preset lift X, so Cc drags X below VSS. This follower from VDDA, its gate on BN,
* holds X near 0 V until then and is off once X sits at its operating level.
xxclamp xc BN X VSS sg13_lv_nmos w=1u l=1u ng=1
xxclampsw xc ENA VDDA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; cuts the clamp's leakage from VDDA while off
* A copy of one side of the mirror load at 4 uA sets X to the stage's VGS
xxr1 xr xr xm VSS sg13_lv_nmos w=6u l=6u ng=1
xxr2 xm xr VSS VSS sg13_lv_nmos w=6u l=6u ng=1
xxf xf BP VDDA VDDA sg13_lv_pmos w=40u l=1u ng=4 ; 4 uA, four load units
xxfsw xr PRE_N xf VDDA sg13_lv_pmos w=1u l=0.26u ng=1 ; twice the shortest length, a quarter of the leakage
xxsw X PRE xr VSS sg13_lv_nmos w=1u l=0.13u ng=1
xxrhold xr PRE_N VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 ; weak: holds the idle replica's node at VSS without pulling its stack below VSS

* WIRE ESTIMATES
xcw1 G VSS cparasitic c=20f ; estimate: G to the sense cell
xcw2 X VSS cparasitic c=10f ; estimate
xcw3 RUN VSS cparasitic c=2f ; estimate, as for each local net below
xcw4 RUN_N VSS cparasitic c=2f
xcw5 PRE_N VSS cparasitic c=2f
xcw6 na VSS cparasitic c=2f
xcw7 ld VSS cparasitic c=2f
xcw8 cs VSS cparasitic c=2f
xcw9 pr VSS cparasitic c=2f
xcw10 sk VSS cparasitic c=2f
xcw11 xr VSS cparasitic c=2f
xcw12 xm VSS cparasitic c=2f
xcw13 xf VSS cparasitic c=2f
xcw14 nz VSS cparasitic c=2f
xcw15 xc VSS cparasitic c=2f
xcw16 ni VSS cparasitic c=2f
xcw17 sks VSS cparasitic c=2f
.ends stage2
