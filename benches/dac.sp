CAELIS trim DAC steps and range at 25 mV
.include fixture.spice
.include enabled.spice

.param vdd=1.2 vcm=1.1 vsense=0.025
.csparam vdd_level={vdd}
.csparam vcm_level={vcm}

* ENABLE AND TRIM PINS
ven en_in 0 {vdd}
vtrim4 trim4_in 0 0
vtrim3 trim3_in 0 0
vtrim2 trim2_in 0 0
vtrim1 trim1_in 0 0
vtrim0 trim0_in 0 0

.control
* RESULTS, KEPT IN THE CONST PLOT ACROSS OPERATING POINTS
let vout = vector(31)
let offset = vector(31)
let ends = vector(2)
let shunt = vector(3)
let middle = 0
let points = 0
let clipped = 0

* SLOPE AT CODE 0 FROM 15 MV TO 35 MV, AND CODE 0 AT 25 MV
* One dc sweep in 1 mV steps, so only its first point is solved from scratch. Steps of
* 10 mV fail Newton from the previous point and fall back to gmin stepping.
let first = vcm_level - 0.015
let last = vcm_level - 0.035
dc vrsn $&first $&last -0.001
let const.ends[0] = v(out)[0]
let const.ends[1] = v(out)[20]
let const.middle = v(out)[10]
let const.shunt[0] = v(shunt_p)[0] - v(shunt_n)[0]
let const.shunt[1] = v(shunt_p)[20] - v(shunt_n)[20]
let const.shunt[2] = v(shunt_p)[10] - v(shunt_n)[10]
let const.points = length(v(out))
setplot const
if points ne 21
  echo "Error: the shunt sweep gave $&points points, not 21"
end
if abs(shunt[0] - 0.015) gt 1u or abs(shunt[1] - 0.035) gt 1u or abs(shunt[2] - 0.025) gt 1u
  echo "Error: the shunt source does not reach 15 mV, 35 mV and 25 mV"
end
let slope = (ends[1] - ends[0]) / 0.02
if slope le 0
  echo "dac: OUT does not rise from 15 mV to 35 mV at code 0"
  let clipped = 1
  let slope = 1
end

* CODES -15 TO +15 AT 25 MV
* Code 0 is the sweep's middle point. A change of code fails Newton from the previous
* solution even in small steps of the trim pins, so every other code is solved from scratch.
alter vrsn dc = vcm_level - 0.025
let k = 0
while k lt 31
  let code = k - 15
  let magnitude = abs(code)
  let bit3 = floor(magnitude / 8)
  let bit2 = floor((magnitude - 8 * bit3) / 4)
  let bit1 = floor((magnitude - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = magnitude - 8 * bit3 - 4 * bit2 - 2 * bit1
  alter vtrim4 dc = vdd_level * (code lt 0)
  alter vtrim3 dc = vdd_level * bit3
  alter vtrim2 dc = vdd_level * bit2
  alter vtrim1 dc = vdd_level * bit1
  alter vtrim0 dc = vdd_level * bit0
  if code eq 0
    let vout[k] = middle
  else
    op
    let const.vout[const.k] = v(out)
    setplot const
  end
  let offset[k] = vout[k] / slope - 0.025

  * A clipped or dead output would read as a zero step, so it fails the deck.
  let level = vout[k]
  if level lt 0.05 or level gt 0.58
    echo "dac: code $&code puts OUT at $&level V, outside 0.05 V to 0.58 V"
    let clipped = 1
  end
  let k = k + 1
end

* OFFSET AGAINST CODE FOR THE DATASHEET
* The vectors have no scale, so they are printed to a file rather than written with wrdata.
let codes = vector(31) - 15
let offset_mv = offset * 1000
set nobreak
set width=200
set numdgt=8
print codes offset_mv vout > codes.txt

* FIGURES
let step = offset[1,30] - offset[0,29]
let min_step_mv = vecmin(step) * 1000
let max_step_mv = vecmax(step) * 1000
let range_pos_mv = (offset[30] - offset[15]) * 1000
let range_neg_mv = (offset[15] - offset[0]) * 1000
if clipped
  let min_step_mv = -99
  let max_step_mv = 99
  let range_pos_mv = -99
  let range_neg_mv = -99
end
print min_step_mv max_step_mv range_pos_mv range_neg_mv
.endc
