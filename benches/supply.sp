CAELIS supply current, off and enabled
.include fixture.spice
.param vdd=1.2 vcm=1.1 vsense=0.025
.param trim_neg=0 bit3=0 bit2=0 bit1=0 bit0=0

* STIMULUS
* EN is low for 4 us from a settled operating point, then high for 6 us.
ven en_in 0 pwl(0 0 4u 0 4.005u {vdd})
vtrim4 trim4_in 0 {trim_neg*vdd}
vtrim3 trim3_in 0 {bit3*vdd}
vtrim2 trim2_in 0 {bit2*vdd}
vtrim1 trim1_in 0 {bit1*vdd}
vtrim0 trim0_in 0 {bit0*vdd}

.control
save v(en) v(out) v(shunt_p) v(shunt_n) i(vdda) i(viref) i(vrsp) i(vrsn)

* OFF CURRENT AT EVERY KIND OF FUSED CODE
* The logic leaks differently with each trim pin high or low while EN is low, so the
* off window is run at codes +15, -15 and -0 (TRIM4 alone high) before code 0, whose
* run also gives the enabled current. The worst of the four is printed.
* The states are 1 for +15, 2 for -15 and 3 for -0.
set off_worst = 0
foreach state 1 2 3
  if $state eq 1
    alterparam trim_neg = 0
    alterparam bit3 = 1
    alterparam bit2 = 1
    alterparam bit1 = 1
    alterparam bit0 = 1
  end
  if $state eq 2
    alterparam trim_neg = 1
  end
  if $state eq 3
    alterparam bit3 = 0
    alterparam bit2 = 0
    alterparam bit1 = 0
    alterparam bit0 = 0
  end
  reset
  tran 2n 4u 0 20n
  let off_pins = -i(vdda) + i(viref) - i(vrsp) - i(vrsn)
  meas tran off_code avg off_pins from=2.5u to=4u
  let off_code_na = off_code*1e9
  echo "supply: trim state $state draws $&off_code_na nA with EN low"
  if off_code_na gt $off_worst
    set off_worst = "$&off_code_na"
  end
end

* CODE 0, OFF THEN ENABLED
alterparam trim_neg = 0
reset
tran 2n 10u 0 20n

* PIN CURRENTS INTO THE MACRO
let off_pins = -i(vdda) + i(viref) - i(vrsp) - i(vrsn)
let on_pins = -i(vdda) + i(viref)
meas tran off_avg avg off_pins from=2.5u to=4u
meas tran on_avg avg on_pins from=8.5u to=10u

let iq_off_code0_na = off_avg*1e9
let iq_off_na = iq_off_code0_na
if $off_worst gt iq_off_na
  let iq_off_na = $off_worst
end
let iq_on_ua = on_avg*1e6

* A macro that never enables draws almost nothing, so the enabled current only counts
* when OUT reads 12 times the shunt voltage within 5 % in the same window.
meas tran out_avg avg v(out) from=8.5u to=10u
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
