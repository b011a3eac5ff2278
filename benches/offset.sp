CAELIS input offset at code 0
.include fixture.spice
.include enabled.spice

.param vdd=1.2 vcm=1.1 vsense=0.025
.csparam vcm_level={vcm}

* ENABLE, TRIM CODE 0
ven en_in 0 {vdd}
vtrim4 trim4_in 0 0
vtrim3 trim3_in 0 0
vtrim2 trim2_in 0 0
vtrim1 trim1_in 0 0
vtrim0 trim0_in 0 0

.control
* SHUNT SWEEP FROM 35 MV DOWN TO 15 MV
let first = vcm_level - 0.035
let last = vcm_level - 0.015
dc vrsn $&first $&last 1m
let vin = v(shunt_p) - v(shunt_n)
let vout = v(out)
let end = length(vout) - 1
if abs(vin[0] - 0.035) gt 1u or abs(vin[end] - 0.015) gt 1u
  echo "Error: the shunt sweep does not run from 35 mV to 15 mV"
end

* OFFSET FROM THE TWO-POINT SLOPE
* A flat or falling output has no slope to divide by, so it is reported as a failing offset.
let slope = (vout[0] - vout[end]) / (vin[0] - vin[end])
if slope gt 0
  let offset_mv = (vout[end] / slope - vin[end]) * 1000
else
  echo "offset: OUT does not rise from 15 mV to 35 mV"
  let offset_mv = 99
end
print offset_mv
.endc
