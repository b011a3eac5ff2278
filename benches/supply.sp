CAELIS supply current, off and enabled
.include fixture.spice
.param vdd=1.2 vcm=1.1 vsense=0.025

* STIMULUS
* EN is low for 4 us from a settled operating point, then high for 6 us.
ven en_in 0 pwl(0 0 4u 0 4.005u {vdd})
vtrim4 trim4_in 0 0
vtrim3 trim3_in 0 0
vtrim2 trim2_in 0 0
vtrim1 trim1_in 0 0
vtrim0 trim0_in 0 0

.control
save v(en) v(out) v(shunt_p) v(shunt_n) i(vdda) i(viref) i(vrsp) i(vrsn)
tran 2n 10u 0 20n

* PIN CURRENTS INTO THE MACRO
let off_pins = -i(vdda) + i(viref) - i(vrsp) - i(vrsn)
let on_pins = -i(vdda) + i(viref)
meas tran off_avg avg off_pins from=2.5u to=4u
meas tran on_avg avg on_pins from=8.5u to=10u

let iq_off_na = off_avg*1e9
let iq_on_ua = on_avg*1e6

* A macro that never enables draws almost nothing, so the enabled current only counts
* when OUT reads 12 times the shunt voltage within 5 % in the same window.
meas tran out_avg avg v(out) from=8.5u to=10u
let expected = 12*(v(shunt_p)[0] - v(shunt_n)[0])
if abs(out_avg - expected) gt 0.05*expected
  echo "supply: OUT is $&out_avg V with EN high, not 12 times the shunt voltage"
  let iq_on_ua = 999
end
echo "iq_off_na = $&iq_off_na"
echo "iq_on_ua = $&iq_on_ua"
.endc
.end
