CAELIS power sequencing, pin ratings and IREF absent
.include ../cells/amp.spice
.include ../cells/caelis.spice
.include ../build/junctions.spice
.param vdd=1.2 vcm=1.1 vsense=0.025
.param en_level=0 riref=1 sup_dc={vdd} vref_level={vdd}
.csparam vdd_level={vdd}

* DEVICE UNDER TEST
xdut vdda 0 rsp rsn out en trim4 trim3 trim2 trim1 trim0 iref caelis

* SUPPLY
* vsup holds sup_dc in the DC cases. In the transients it starts at sup_dc, falls to 0 V
* from 2 us to 3 us, and ramps back to vdd from 15 us to 25 us. rsup=1 Mohm with
* sup_dc=0 stands for a regulator that is off and floating.
.param rsup=1m
vsup sup 0 dc {sup_dc} pwl(0 {sup_dc} 2u {sup_dc} 3u 0 15u 0 25u {vdd})
rsup sup vdda {rsup}

* SHUNT RAIL, 10 ohm a side
vrail shunt_p 0 {vcm}
vshunt shunt_p shunt_n {vsense}
rrsp shunt_p rsp 10
rrsn shunt_n rsn 10

* ADC SAMPLING CAPACITOR
cout out 0 2p

* PTAT REFERENCE, ITS OWN SUPPLY
* riref=1e12 leaves the IREF pin open, and vref_level=0 turns the reference off.
vref vref 0 {vref_level}
bptat pref 0 i=1u*(temper+273.15)/298.15
xmref pref pref vref vref sg13_lv_pmos w=4u l=4u ng=1
xmout irefm pref vref vref sg13_lv_pmos w=4u l=4u ng=1
riref irefm iref {riref}

* EN AND TRIM
* EN follows VDDA when en_level=1 and is held at 0 V when en_level=0, and the trim pins sit at code 0.
ben en 0 v={en_level}*v(vdda)
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

.control
save v(vdda) v(out) v(rsp) v(rsn) v(vbs_fwd) v(vbs_fwd_nmos) i(vrail) i(vsup) i(vshunt)

* RAIL LIVE, VDDA SWEPT FROM 0 V, EN LOW
* Current drawn from the rail into the macro against VDDA, and the forward bias of the
* junctions that the rail reaches.
dc vsup 0 $&vdd_level 0.02
let rail_na = -i(vrail)*1e9
meas dc rail_zero find rail_na at=0
meas dc forward_zero find v(vbs_fwd) at=0
meas dc out_zero find v(out) at=0
let rail_limit = rail_na - 100
meas dc vdda_limit find v(vdda) when rail_limit=0 fall=last
let rail_vdda0_ma = rail_zero*1e-6
let fwd_vdda0_v = forward_zero
let vdda_rail_100na_v = vdda_limit
let out_vdda0_mv = out_zero*1e3
print rail_vdda0_ma fwd_vdda0_v vdda_rail_100na_v out_vdda0_mv

* RAIL LIVE, VDDA FLOATING
alterparam rsup=1meg
alterparam sup_dc=0
reset
op
let rail_float_na = -i(vrail)*1e9
let vdda_float_v = v(vdda)
print rail_float_na vdda_float_v
alterparam rsup=1m
alterparam sup_dc=$&vdd_level

* RAIL ABOVE VDDA, VDDA AT VDD
* The rail is swept to 1.8 V. The figure is the rail level at which the macro draws
* 1 uA more from it than at VCM = VDDA, with EN low and then high.
alterparam en_level=0
reset
dc vrail 0.6 1.8 0.01
let rail_ua = -i(vrail)*1e6
meas dc rail_at_vdd find rail_ua at=$&vdd_level
let rail_extra = rail_ua - rail_at_vdd - 1
meas dc rail_over find v(rsp) when rail_extra=0 cross=1
meas dc forward_top find v(vbs_fwd) at=1.8
let rail_off_ua = rail_at_vdd
let rsp_over_vdda_off_v = rail_over - $&vdd_level
let fwd_rail18_off_v = forward_top
print rail_off_ua rsp_over_vdda_off_v fwd_rail18_off_v

alterparam en_level=1
reset
dc vrail 0.6 1.8 0.01
let rail_ua = -i(vrail)*1e6
meas dc rail_at_vdd_on find rail_ua at=$&vdd_level
let rail_extra = rail_ua - rail_at_vdd_on - 1
meas dc rail_over_on find v(rsp) when rail_extra=0 cross=1
let rail_on_ua = rail_at_vdd_on
let rsp_over_vdda_on_v = rail_over_on - $&vdd_level
print rail_on_ua rsp_over_vdda_on_v

* SHUNT VOLTAGE BEYOND ITS RANGE, EN HIGH
* RSN is swept from 0.3 V above RSP to 0.3 V below it at VCM = 1.1 V.
alterparam en_level=1
reset
dc vshunt -0.3 0.3 0.01
let rsn_ua = abs(i(vshunt))*1e6
meas dc rsn_most max rsn_ua
meas dc forward_diff max v(vbs_fwd)
meas dc forward_diff_nmos max v(vbs_fwd_nmos)
let rsn_swing_ua = rsn_most
let fwd_shunt_swing_v = forward_diff
let fwd_shunt_swing_nmos_v = forward_diff_nmos
print rsn_swing_ua fwd_shunt_swing_v fwd_shunt_swing_nmos_v

* VDDA DROP AND RAMP WITH THE RAIL LIVE
* From a settled output, VDDA falls to 0 V for 12 us and ramps back over 10 us, with EN
* following it. OUT must settle again to 12 x 25 mV.
reset
tran 20n 50u 0 100n
meas tran out_before avg v(out) from=1u to=2u
meas tran out_peak max v(out) from=2u to=25u
meas tran out_end avg v(out) from=45u to=50u
let out_error = abs(v(out) - out_end) - 3m
meas tran out_valid when out_error=0 fall=last
meas tran forward_ramp max v(vbs_fwd) from=25u to=50u
let drop_out_before_mv = out_before*1e3
let drop_out_peak_mv = out_peak*1e3
let drop_out_end_mv = out_end*1e3
let drop_settle_us = (out_valid - 25u)*1e6
let fwd_after_ramp_v = forward_ramp
print drop_out_before_mv drop_out_peak_mv drop_out_end_mv drop_settle_us fwd_after_ramp_v

* IREF ABSENT, EN HIGH
* A ramp from 0 V with the IREF pin open, and then with the reference's own supply at 0 V.
alterparam sup_dc=0
alterparam riref=1e12
reset
tran 20n 50u 0 100n
meas tran out_open avg v(out) from=45u to=50u
let out_iref_open_mv = out_open*1e3
print out_iref_open_mv

alterparam riref=1
alterparam vref_level=0
reset
tran 20n 50u 0 100n
meas tran out_unpowered avg v(out) from=45u to=50u
let out_iref_unpowered_mv = out_unpowered*1e3
print out_iref_unpowered_mv
.endc
.end
