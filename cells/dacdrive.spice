* trim DAC gate-line driver
.subckt dacdrive VDDA VSS BD GATE
* At about 2.3 uA the follower puts the gate-line pole (the array's 3 pF) near
* 4 MHz, well above the loop's 1 MHz crossover.
xfollow1 follow BD GATE VSS sg13_lv_nmos w=12u l=0.13u ng=1
xfollow2 VDDA BD follow VSS sg13_lv_nmos w=12u l=0.13u ng=1 ; stacked, so it leaks little while BD is held low
xsink GATE GATE VSS VSS sg13_lv_nmos w=7.4u l=2u ng=1 ; about 2.3 uA

* WIRE ESTIMATES
xcw1 follow VSS cparasitic c=2f
.ends dacdrive
