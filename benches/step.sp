CAELIS shunt steps 0, 25, 45, 5 and 25 mV
.include fixture.spice
.include ../build/junctions.spice
.param vdd=1.2 vcm=1.1 vsense=0

* EN falls at 29 us and the run goes on until BP, pulled up slowly, is back at VDDA, so
* that the junction maxima also see a whole turn-off.
ven en_in 0 pwl(0 0 0.2u 0 0.205u {vdd} 29u {vdd} 29.005u 0)

* LIVE TRIM CHANGE
* After the shunt steps the code moves 0 to -15 at 23 us, then -15 to +7 at 25 us
* (TRIM4 and TRIM3 fall together) and back to -15 at 27 us, so that the junction
* maxima see the trim pins switching while the macro is enabled.
vt4 trim4_in 0 pwl(0 0 23u 0 23.005u {vdd} 25u {vdd} 25.005u 0 27u 0 27.005u {vdd})
vt3 trim3_in 0 pwl(0 0 23u 0 23.005u {vdd} 25u {vdd} 25.005u 0 27u 0 27.005u {vdd})
vt2 trim2_in 0 pwl(0 0 23u 0 23.005u {vdd})
vt1 trim1_in 0 pwl(0 0 23u 0 23.005u {vdd})
vt0 trim0_in 0 pwl(0 0 23u 0 23.005u {vdd})

.control
* SHUNT STEPS
* The shunt moves with 100 ns edges. RSN follows VCM - vsense, so the steps are written
* against the DC value that the fixture gave vrsn.
let vc = @vrsp[dc]
let v25 = vc - 0.025
let v45 = vc - 0.045
let v05 = vc - 0.005
alter @vrsn[pwl] = [ 0 $&vc 3u $&vc 3.1u $&v25 8u $&v25 8.1u $&v45 13u $&v45 13.1u $&v05 18u $&v05 18.1u $&v25 ]
save v(out) v(vbs_fwd) v(vbs_fwd_nmos) v(xdut.pre)
* Steps are capped at 10 ns. Without a cap ngspice takes the 2 ns print step as its
* largest, which costs 2.6 times the CPU time and moves no figure that a row reads.
tran 2n 31u 0 10n

meas tran vbs_fwd_pmos_v max v(vbs_fwd)
meas tran vbs_fwd_nmos_v max v(vbs_fwd_nmos)
let vbs_fwd_max_v = (vbs_fwd_pmos_v gt vbs_fwd_nmos_v) * vbs_fwd_pmos_v + (vbs_fwd_pmos_v le vbs_fwd_nmos_v) * vbs_fwd_nmos_v
echo "vbs_fwd_max_v = $&vbs_fwd_max_v"
meas tran vout_settled avg v(out) from=22.5u to=23u
let vout_settled_mv = 1e3 * vout_settled

* SETTLING
* For each step, the last time that OUT lies outside +-1 % of the level it settles to.
meas tran f1 avg v(out) from=7.8u to=8u
meas tran f2 avg v(out) from=12.8u to=13u
meas tran f3 avg v(out) from=17.8u to=18u
meas tran f4 avg v(out) from=22.8u to=23u
let out1 = (abs(v(out) - f1) gt 0.01 * f1) * (time gt 3u) * (time lt 8u)
let out2 = (abs(v(out) - f2) gt 0.01 * f2) * (time gt 8u) * (time lt 13u)
let out3 = (abs(v(out) - f3) gt 0.01 * f3) * (time gt 13u) * (time lt 18u)
let out4 = (abs(v(out) - f4) gt 0.01 * f4) * (time gt 18u) * (time lt 23u)
let t1 = vecmax(out1 * time) - 3u
let t2 = vecmax(out2 * time) - 8u
let t3 = vecmax(out3 * time) - 13u
let t4 = vecmax(out4 * time) - 18u
let ts = (t1 gt t2) * t1 + (t2 ge t1) * t2
let ts = (ts gt t3) * ts + (t3 ge ts) * t3
let ts = (ts gt t4) * ts + (t4 ge ts) * t4
let t_settle_us = 1e6 * ts
echo "vout_settled_mv = $&vout_settled_mv"
echo "t_settle_us = $&t_settle_us"

* PRE AT TURN-OFF
* END falls with EN through the timer's two gates, and PRE is the NOR of END and ENA_N, so
* PRE pulses high if END falls before ENA_N rises. Printed for the record; no row reads it.
meas tran pre_at_off max v(xdut.pre) from=29u to=31u
echo "pre_at_off_v = $&pre_at_off"
.endc
.end
