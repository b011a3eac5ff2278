* sense transistor and gain resistors
.subckt sense RSP N1 G OUT VSS
* Moderate inversion (W/L 20): VSG 0.25 V at 2 uA in fast_hot keeps G clear of the
* rail, and VSD stays above 0.3 V at 50 mV and VCM = 0.95 V. Well on its own source.
xms OUT G N1 N1 sg13_lv_pmos w=20u l=1u ng=2

* R1 is one unit and R2 twelve units of the same 1u x 19.2u rppd (5.0 kohm)
xr1 RSP N1 VSS rppd w=1u l=19.2u
xr2a OUT o1 VSS rppd w=1u l=19.2u
xr2b o1 o2 VSS rppd w=1u l=19.2u
xr2c o2 o3 VSS rppd w=1u l=19.2u
xr2d o3 o4 VSS rppd w=1u l=19.2u
xr2e o4 o5 VSS rppd w=1u l=19.2u
xr2f o5 o6 VSS rppd w=1u l=19.2u
xr2g o6 o7 VSS rppd w=1u l=19.2u
xr2h o7 o8 VSS rppd w=1u l=19.2u
xr2i o8 o9 VSS rppd w=1u l=19.2u
xr2j o9 o10 VSS rppd w=1u l=19.2u
xr2k o10 o11 VSS rppd w=1u l=19.2u
xr2l o11 VSS VSS rppd w=1u l=19.2u

* end dummies of the resistor array
xrd1 VSS VSS VSS rppd w=1u l=19.2u
xrd2 VSS VSS VSS rppd w=1u l=19.2u

* WIRE ESTIMATES
xcw1 N1 VSS cparasitic c=20f ; estimate: N1 to the pair's IN_S wells
xcw2 G VSS cparasitic c=15f ; estimate
xcw3 OUT VSS cparasitic c=30f ; estimate: output to the pin
.ends sense
