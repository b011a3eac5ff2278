CAELIS wake-up from enable at 25 mV
.include fixture.spice
.include ../build/junctions.spice
.param vdd=1.2 vcm=1.1 vsense=0.025
.param en_start=0 trim_neg=0 bit3=0 bit2=0 bit1=0 bit0=0

* codes=1 runs code 0 alone, for input levels where codes +15 and -15 would clip
.param codes=3
.csparam code_count={codes}

* STIMULUS
* EN rises at 1 us, drops for 100 ns at 5 us and rises again at 5.1 us. Each rise has 4 us,
* twice the wake-up limit, and its final output is the mean of the last 0.5 us.
* en_start=1 holds EN high from the start, for the settled operating points.
ven en_in 0 pwl(0 {en_start*vdd} 1u {en_start*vdd} 1.005u {vdd} 5u {vdd} 5.005u 0 5.1u 0 5.105u {vdd})
vtrim4 trim4_in 0 {trim_neg*vdd}
vtrim3 trim3_in 0 {bit3*vdd}
vtrim2 trim2_in 0 {bit2*vdd}
vtrim1 trim1_in 0 {bit1*vdd}
vtrim0 trim0_in 0 {bit0*vdd}

.control
save v(out) v(en) v(vdda) v(shunt_p) v(shunt_n) v(vbs_fwd) v(vbs_fwd_nmos)

* Results are kept in shell variables, because every analysis opens a new plot.
set t_wake = 0
set vbs_fwd = -10
set vbs_fwd_nmos = -10
set vout_final = 0
set code_zero_out = 0

if code_count eq 1
  set code_list = ( 0 )
else
  set code_list = ( 0 15 -15 )
end
* Once code 0 has failed, the figure is already 99 us and codes +15 and -15 are not run:
* a dead bias leaves the EN-high operating point with nothing but leakage to define it.
set dead = 0
foreach code $code_list
if $dead eq 1
  echo "wake: code $code not run, because code 0 already fails"
else

* TRIM PINS, sign and magnitude
  let magnitude = abs($code)
  let negative = $code lt 0
  let b3 = floor(magnitude/8)
  let b2 = floor(magnitude/4) - 2*b3
  let b1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let b0 = magnitude - 2*floor(magnitude/2)
  alterparam trim_neg = $&negative
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0

* EXPECTED FINAL OUTPUT
* Code 0 is held to 12 times the shunt voltage. Codes +15 and -15 are held to their
* own settled value, an operating point with EN high at that code, which must itself
* lie inside 0.05 V to 0.58 V and at least 72 mV (6 mV at the input) on its own side
* of code 0's output. Otherwise the run reads as a failing wake time.
  set reference_ok = 1
  if $code ne 0
    alterparam en_start = 1
    reset
    op
    let settled = v(out)
    set reference_out = "$&settled"
    let side = ($code gt 0) * (settled - $code_zero_out) + ($code lt 0) * ($code_zero_out - settled)
    if (settled lt 0.05) or (settled gt 0.58) or (side lt 0.072)
      echo "wake: code $code settles at $&settled V, outside its expected range"
      set reference_ok = 0
    end
  end

  alterparam en_start = 0
  reset
* A 10 ns cap on the step moves the wake time by well under 1 ns against 5 ns.
  tran 2n 9.1u 0 10n
  if $code eq 0
    set wr_singlescale
    set wr_vecnames
    wrdata wake_code0.txt v(en) v(out)
  end
  let nominal = 12*(v(shunt_p)[0] - v(shunt_n)[0])
  let tolerance = 0.05*nominal
  let expected = nominal
  if $code ne 0
    let expected = $reference_out
  end
  let half = 0.5*v(vdda)[0]
  meas tran en_rise1 when v(en)=half rise=1
  meas tran en_rise2 when v(en)=half rise=2
  meas tran final1 avg v(out) from=4.5u to=5u
  meas tran final2 avg v(out) from=8.6u to=9.1u

* LAST EXIT FROM THE 1 % BAND, for each rise
  let index = vector(length(time))
  let k = 1
  while k le 2
    if k eq 1
      let start = en_rise1
      let stop = 5e-6
      let final = final1
    else
      let start = en_rise2
      let stop = 9.1e-6
      let final = final2
    end
    let band = 0.01*abs(final)
    let error = abs(v(out) - final)
    let window = (time ge start) and (time le stop)
    let last_sample = vecmax(window*index)
    let last_out = vecmax(window*(error gt band)*index)
    if (abs(final - expected) gt tolerance) or (last_out ge last_sample) or ($reference_ok eq 0)
      let settle = 99
    else
      let settle = 0
      if last_out gt 0
        let next = last_out + 1
        let crossing = time[last_out] + (time[next] - time[last_out])*(error[last_out] - band)/(error[last_out] - error[next])
        let settle = (crossing - start)*1e6
      end
    end
    if settle gt $t_wake
      set t_wake = "$&settle"
    end
    let k = k + 1
  end
  if $code eq 0
    let final_mv = final2*1e3
    set vout_final = "$&final_mv"
    set code_zero_out = "$&final2"
    if $t_wake ge 99
      set dead = 1
    end
  end

* LARGEST FORWARD BIAS, over every run
  let forward = vecmax(v(vbs_fwd))
  if forward gt $vbs_fwd
    set vbs_fwd = "$&forward"
  end
  let forward = vecmax(v(vbs_fwd_nmos))
  if forward gt $vbs_fwd_nmos
    set vbs_fwd_nmos = "$&forward"
  end
end
end

echo "t_wake_us = $t_wake"
echo "vbs_fwd_pmos_v = $vbs_fwd"
echo "vbs_fwd_nmos_v = $vbs_fwd_nmos"
let forward = $vbs_fwd
if $vbs_fwd_nmos gt $vbs_fwd
  let forward = $vbs_fwd_nmos
end
echo "vbs_fwd_max_v = $&forward"
echo "vout_final_mv = $vout_final"
.endc
.end
