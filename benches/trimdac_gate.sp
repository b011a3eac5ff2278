CAELIS trim DAC unit array, capacitance on GATE at code +15
.param vdd=1.2 vds=0.35

xdac 0 gate ref seg1 seg2 seg3 seg4 seg5 seg6 seg7 lsb trimdac

* REFERENCE
* The bias feed sinks into REF and the gate follows REF, as the gate-line driver and
* the level shift hold it in the macro. The 1 F capacitor grounds REF for AC, so only
* vtest moves GATE.
bfeed 0 feed i=0.29u*(temper+273.15)/298.15
vfeed feed ref 0
cref ref 0 1
efollow drive 0 ref 0 1
vtest drive gate dc 0 ac 1

* SWITCHED UNITS AT THE DS LEVEL
vseg1 seg1 0 {vds}
vseg2 seg2 0 {vds}
vseg3 seg3 0 {vds}
vseg4 seg4 0 {vds}
vseg5 seg5 0 {vds}
vseg6 seg6 0 {vds}
vseg7 seg7 0 {vds}
vlsb lsb 0 {vds}

.control
* An array that is open or shorted must not read as a small capacitance.
set dead = 0
op
let vgate = v(gate)
let unit_ratio = -i(vlsb) * 15 / i(vfeed)
if (vgate lt 0.1) or (vgate gt 0.7) or (abs(unit_ratio - 1) gt 0.2)
  echo "trimdac_gate: GATE at $&vgate V, LSB unit at $&unit_ratio of a reference unit"
  set dead = 1
end

ac lin 1 10k 10k
let gate_pf = abs(imag(i(vtest))) / (2 * pi * 10e3) * 1e12
if $dead eq 1
  let gate_pf = 999
end
echo "gate_pf = $&gate_pf"
.endc
.end
