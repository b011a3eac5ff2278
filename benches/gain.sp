CAELIS gain error and full-scale output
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
* SHUNT SWEEP FROM 50 MV DOWN TO 10 MV
let first = vcm_level - 0.05
let last = vcm_level - 0.01
dc vrsn $&first $&last 1m
let vin = v(shunt_p) - v(shunt_n)
let vout = v(out)
let end = length(vout) - 1

* The sweep is built from a rounded vcm, so its ends are checked against the shunt nodes.
if abs(vin[0] - 0.05) gt 1u or abs(vin[end] - 0.01) gt 1u
  echo "Error: the shunt sweep does not run from 50 mV to 10 mV"
end

* FIGURES
let slope = (vout[0] - vout[end]) / (vin[0] - vin[end])
let gain_error_pct = (slope / 12 - 1) * 100
let vout_fs_mv = vout[0] * 1000
print gain_error_pct vout_fs_mv

* GAIN ERROR TERMS
* The gain is 12 (1 + source + loop)(1 + ratio): the drop of R1's current in the RSP
* source, N1 missing RSN, and OUT against 12 times the voltage across R1, which holds
* R2/R1 and any current lost at N1.
let drop_rsp = v(shunt_p) - v(rsp)
let miss_n1 = v(xdut.n1) - v(shunt_n)
let across_r1 = v(rsp) - v(xdut.n1)
let source_error_pct = -(drop_rsp[0] - drop_rsp[end]) / (vin[0] - vin[end]) * 100
let loop_error_pct = -(miss_n1[0] - miss_n1[end]) / (vin[0] - vin[end]) * 100
let ratio_error_pct = ((vout[0] - vout[end]) / (12 * (across_r1[0] - across_r1[end])) - 1) * 100
print source_error_pct loop_error_pct ratio_error_pct

* TRANSFER FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata transfer.txt vin vout

* HEADROOM OVER THE SWEEP
* Printed for the record: the pair's VSD, the tail's VSD and the reverse bias of
* the pair's wells against TAIL.
let pair_vsd = v(xdut.tail) - v(xdut.xamp.dr)
let pair_vsd_s = v(xdut.tail) - v(xdut.xamp.ds)
let tail_vsd = v(vdda) - v(xdut.tail)
let well_rsn = v(rsn) - v(xdut.tail)
let well_n1 = v(xdut.n1) - v(xdut.tail)
let side_r = vecmin(pair_vsd)
let side_s = vecmin(pair_vsd_s)
let pair_vsd_min_v = (side_r lt side_s) * side_r + (side_r ge side_s) * side_s
let tail_vsd_min_v = vecmin(tail_vsd)
let well_r = vecmin(well_rsn)
let well_s = vecmin(well_n1)
let well_reverse_min_v = (well_r lt well_s) * well_r + (well_r ge well_s) * well_s
print pair_vsd_min_v tail_vsd_min_v well_reverse_min_v
.endc
