* CAELIS testbench sources and loads
* Pin currents are read from the sources vdda, viref, vrsp and vrsn.

* SUPPLY
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

* SHUNT, 10 ohm a side
vrsp shunt_p 0 {vcm}
rrsp shunt_p rsp 10
vrsn shunt_n 0 {vcm-vsense}
* 0 V unless a deck alters it. The trim bench sets it to add an input offset of the
* bench's own, which lowers RSN and so counts as a positive offset of the part.
vinject shunt_n shunt_i 0
rrsn shunt_i rsn 10

* ADC SAMPLING CAPACITOR
cout out 0 2p

* PTAT REFERENCE THROUGH A KIT MIRROR
* The mirror has its own supply so that VDDA carries only the macro's current.
vref vref 0 {vdd}
bptat pref 0 i=1u*(temper+273.15)/298.15
xmref pref pref vref vref sg13_lv_pmos w=4u l=4u ng=1
xmout irefm pref vref vref sg13_lv_pmos w=4u l=4u ng=1
viref irefm iref 0

* EN AND TRIM DRIVERS
xben en en_in vdrv 0 sg13g2_buf_1
xbt4 trim4 trim4_in vdrv 0 sg13g2_buf_1
xbt3 trim3 trim3_in vdrv 0 sg13g2_buf_1
xbt2 trim2 trim2_in vdrv 0 sg13g2_buf_1
xbt1 trim1 trim1_in vdrv 0 sg13g2_buf_1
xbt0 trim0 trim0_in vdrv 0 sg13g2_buf_1
