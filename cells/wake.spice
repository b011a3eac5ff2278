.subckt wake VDDA VSS EN END

* INPUT
xen_n en_n EN VDDA VSS sg13g2_inv_1 ; smallest

* TIMING RC
* The capacitor is held at VDDA while EN is low and runs down through the resistor
* once EN rises. Its node therefore sits at VSS in the enabled DC state, where it
* agrees with any gmin, and the operating point never has to cross the trip point.
xm_pre ramp EN VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ; refills C in about 3 ns, so a 20 ns low pulse re-arms the full delay
xc ramp VSS cap_cmim w=33u l=33u ; 1.6 pF
xr1 ramp r1 VSS rppd w=0.5u l=100u ; six 51 kohm legs, RC about 0.5 us
xr2 r1 r2 VSS rppd w=0.5u l=100u ; six 51 kohm legs, RC about 0.5 us
xr3 r2 r3 VSS rppd w=0.5u l=100u ; six 51 kohm legs, RC about 0.5 us
xr4 r3 r4 VSS rppd w=0.5u l=100u ; six 51 kohm legs, RC about 0.5 us
xr5 r4 r5 VSS rppd w=0.5u l=100u ; six 51 kohm legs, RC about 0.5 us
xr6 r5 rb VSS rppd w=0.5u l=100u ; six 51 kohm legs, RC about 0.5 us
xm_run1 rb EN rs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; stacked, so the discharge path leaks little while off
xm_run2 rs EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; stacked, so the discharge path leaks little while off
xcw1 rs VSS cparasitic c=2f ; estimate, also keeps EN's fall from pulling this node below VSS

* SQUARING
* END is the NOR of en_n and the falling ramp, so it falls with EN at once. Once END
* is high, a weak NMOS pulls the ramp the rest of the way down and stops the slow
* edge from lingering at the trip point.
xend END en_n ramp VDDA VSS sg13g2_nor2_1 ; low trip point, about 0.4 VDDA
xm_snap ramp END VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; weak
.ends wake
