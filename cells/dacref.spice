* trim DAC reference loop
.subckt dacref VDDA VSS BD BP PRE REF

* LOOP
* BD drives the gate line through dacdrive, so the reference units of the array
* settle where they sink exactly the current fed into BD.
xshift1 shift BD REF VSS sg13_lv_nmos w=6u l=0.13u ng=1 ; level shift, holds REF about 15 mV above the gate line
xshift2 BD BD shift VSS sg13_lv_nmos w=6u l=0.13u ng=1
xhold hold VSS cap_cmim w=15u l=15u ; dominant pole, 0.34 pF
xzero hold BD REF VSS sg13_lv_nmos w=1u l=10u ng=1 ; triode, the zero

* PRESET
xpi PRE_N PRE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xni PRE_N PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xfeed feed BP VDDA VDDA sg13_lv_pmos w=10u l=1u ng=1 ; one bias finger, 1 uA
xfeedsw preset PRE_N feed VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xreplica preset preset VSS VSS sg13_lv_nmos w=2.6u l=2u ng=1 ; REF as the loop will settle it
xpresetsw hold PRE preset VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpresetref REF PRE preset VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* WIRE ESTIMATES
xcw1 BD VSS cparasitic c=5f
xcw2 hold VSS cparasitic c=2f
xcw3 shift VSS cparasitic c=2f
xcw5 feed VSS cparasitic c=2f
xcw6 preset VSS cparasitic c=2f
xcw7 PRE_N VSS cparasitic c=2f
.ends dacref
