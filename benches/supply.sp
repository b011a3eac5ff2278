CAELIS supply current, off and enabled
.include fixture.spice
.param vdd=1.2 vcm=1.1 vsense=0.025

* STIMULUS
* The logic leaks differently with each trim pin high or low while EN is low, so the
* trim pins walk through codes +15, -15, -0 (TRIM4 alone high) and 0 with EN low,
* 0.5 us each, from a settled operating point at +15. EN then rises at 2 us with code 0
* and stays high for 6 us.
ven en_in 0 pwl(0 0 2u 0 2.005u {vdd})
vtrim4 trim4_in 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
vtrim3 trim3_in 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vtrim2 trim2_in 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vtrim1 trim1_in 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vtrim0 trim0_in 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)

.control
save v(en) v(out) v(shunt_p) v(shunt_n) i(vdda) i(viref) i(vrsp) i(vrsn)
tran 2n 8u 0 20n

* PIN CURRENTS INTO THE MACRO
let off_pins = -i(vdda) + i(viref) - i(vrsp) - i(vrsn)
let on_pins = -i(vdda) + i(viref)

* OFF CURRENT AT EVERY KIND OF FUSED CODE
* Each window is the second half of its code's 0.5 us, after the logic has settled.
meas tran off_pos avg off_pins from=0.25u to=0.5u
meas tran off_neg avg off_pins from=0.75u to=1u
meas tran off_neg0 avg off_pins from=1.25u to=1.5u
meas tran off_avg avg off_pins from=1.75u to=2u
let iq_off_code0_na = off_avg*1e9
let iq_off_na = off_pos*1e9
foreach code off_neg off_neg0 off_avg
  let off_code_na = $code*1e9
  if off_code_na gt iq_off_na
    let iq_off_na = off_code_na
  end
end
echo "supply: off current $&off_pos A at +15, $&off_neg A at -15, $&off_neg0 A at -0, $&off_avg A at 0"

* ENABLED
meas tran on_avg avg on_pins from=6.5u to=8u
let iq_on_ua = on_avg*1e6

* A macro that never enables draws almost nothing, so the enabled current only counts
* when OUT reads 12 times the shunt voltage within 5 % in the same window.
meas tran out_avg avg v(out) from=6.5u to=8u
let expected = 12*(v(shunt_p)[0] - v(shunt_n)[0])
if abs(out_avg - expected) gt 0.05*expected
  echo "supply: OUT is $&out_avg V with EN high, not 12 times the shunt voltage"
  let iq_on_ua = 999
end
echo "iq_off_code0_na = $&iq_off_code0_na"
echo "iq_off_na = $&iq_off_na"
echo "iq_on_ua = $&iq_on_ua"
.endc
.end
