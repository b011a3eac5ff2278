nload mirror pole, block alone
.include ../cells/nload.spice

* DS is fed like the pair's drain, with the PTAT bias current and a unit AC current.
* DR is held at the DS level, so both sides see the same VDS.
bbias 0 ds i=4.8u*(temper+273.15)/298.15
iac 0 ds dc 0 ac 1
vdr dr 0 dc 0.4
xdut ds dr 0 nload

.control
op
let ds_v = v(ds)
echo "ds_v = $&ds_v"
alter vdr dc = ds_v
ac dec 100 1k 1g

* MIRROR CURRENT GAIN
let mirror_db = db(-i(vdr))
meas ac gain_low_db find mirror_db at=1k
let corner_db = gain_low_db - 3.0103
meas ac pole when mirror_db=corner_db fall=1
let mirror_pole_mhz = pole / 1e6
echo "mirror_pole_mhz = $&mirror_pole_mhz"

* DS CAPACITANCE
let ds_susceptance = imag(1 / v(ds))
meas ac ds_imag find ds_susceptance at=100k
let ds_cap_ff = ds_imag / (2 * pi * 100e3) * 1e15
echo "ds_cap_ff = $&ds_cap_ff"
.endc
.end
