CAELIS live trim change and a short EN glitch at 25 mV
.include fixture.spice
.param vdd=1.2 vcm=1.1 vsense=0.025

* STIMULUS
* EN rises at 0.2 us. The code steps from 0 to +15 at 5 us and back to 0 at 10 us, with
* TRIM3 to TRIM0 switching together. EN then drops for 5 ns at 15 us.
ven en_in 0 pwl(0 0 0.2u 0 0.205u {vdd} 15u {vdd} 15.002u 0 15.007u 0 15.009u {vdd})
vt4 trim4_in 0 0
vt3 trim3_in 0 pwl(0 0 5u 0 5.005u {vdd} 10u {vdd} 10.005u 0)
vt2 trim2_in 0 pwl(0 0 5u 0 5.005u {vdd} 10u {vdd} 10.005u 0)
vt1 trim1_in 0 pwl(0 0 5u 0 5.005u {vdd} 10u {vdd} 10.005u 0)
vt0 trim0_in 0 pwl(0 0 5u 0 5.005u {vdd} 10u {vdd} 10.005u 0)

.control
set num_threads=1
save v(out) v(en)
tran 2n 20u

* LEVELS BEFORE AND AFTER EACH EVENT
meas tran before_up avg v(out) from=4.8u to=5u
meas tran final_up avg v(out) from=9.8u to=10u
meas tran final_down avg v(out) from=14.8u to=15u
meas tran final_glitch avg v(out) from=19.8u to=20u
meas tran peak_up max v(out) from=5u to=10u
meas tran trough_down min v(out) from=10u to=15u
meas tran dip_glitch min v(out) from=15u to=20u

* OVERSHOOT OF EACH CODE STEP, as a share of the step
let overshoot_up_pct = 100 * (peak_up - final_up) / (final_up - before_up)
let overshoot_down_pct = 100 * (final_down - trough_down) / (final_up - final_down)

* SETTLING, the last time outside +-1 % of the level that OUT settles to
let out_up = (abs(v(out) - final_up) gt 0.01 * final_up) * (time gt 5u) * (time lt 10u)
let out_down = (abs(v(out) - final_down) gt 0.01 * final_down) * (time gt 10u) * (time lt 15u)
let out_glitch = (abs(v(out) - final_glitch) gt 0.01 * final_glitch) * (time gt 15u) * (time lt 20u)
let t_settle_up_us = 1e6 * (vecmax(out_up * time) - 5u)
let t_settle_down_us = 1e6 * (vecmax(out_down * time) - 10u)
let t_glitch_recover_us = 1e6 * (vecmax(out_glitch * time) - 15u)

let vout_code0_mv = 1e3 * before_up
let vout_code15_mv = 1e3 * final_up
let vout_peak_mv = 1e3 * peak_up
let vout_glitch_min_mv = 1e3 * dip_glitch
echo "vout_code0_mv = $&vout_code0_mv"
echo "vout_code15_mv = $&vout_code15_mv"
echo "vout_peak_mv = $&vout_peak_mv"
echo "overshoot_up_pct = $&overshoot_up_pct"
echo "overshoot_down_pct = $&overshoot_down_pct"
echo "t_settle_up_us = $&t_settle_up_us"
echo "t_settle_down_us = $&t_settle_down_us"
echo "vout_glitch_min_mv = $&vout_glitch_min_mv"
echo "t_glitch_recover_us = $&t_glitch_recover_us"

set wr_singlescale
set wr_vecnames
wrdata events.txt v(en) v(out)
.endc
.end
