* sense transistor and gain resistors
.subckt sense RSP N1 G OUT VSS
* Moderate inversion (W/L 20): VSG 0.25 V at 2 uA in fast_hot keeps G clear of the
* rail, and VSD stays above 0.3 V at 50 mV and VCM = 0.95 V. Well on its own source.
xms OUT G N1 N1 sg13_lv_pmos w=20u l=1u ng=2

* GAIN RESISTORS
* Every resistor is built from one rppd unit of 1.5u x 28.8u (43 um2, 5.0 kohm). R1 is
* one quad of units (two parallel pairs in series) and R2 twelve quads in series, so
* R2/R1 is 12 by count. Four units in R1 bring sigma(R2/R1) to 0.14 % under the kit's
* mismatch; one 1u x 19.2u unit gave 0.45 %.

* R1
xr1a RSP r1h VSS rppd w=1.5u l=28.8u
xr1b RSP r1h VSS rppd w=1.5u l=28.8u
xr1c r1h N1 VSS rppd w=1.5u l=28.8u
xr1d r1h N1 VSS rppd w=1.5u l=28.8u

* R2
xr2_01a OUT h1 VSS rppd w=1.5u l=28.8u
xr2_01b OUT h1 VSS rppd w=1.5u l=28.8u
xr2_01c h1 o1 VSS rppd w=1.5u l=28.8u
xr2_01d h1 o1 VSS rppd w=1.5u l=28.8u

xr2_02a o1 h2 VSS rppd w=1.5u l=28.8u
xr2_02b o1 h2 VSS rppd w=1.5u l=28.8u
xr2_02c h2 o2 VSS rppd w=1.5u l=28.8u
xr2_02d h2 o2 VSS rppd w=1.5u l=28.8u

xr2_03a o2 h3 VSS rppd w=1.5u l=28.8u
xr2_03b o2 h3 VSS rppd w=1.5u l=28.8u
xr2_03c h3 o3 VSS rppd w=1.5u l=28.8u
xr2_03d h3 o3 VSS rppd w=1.5u l=28.8u

xr2_04a o3 h4 VSS rppd w=1.5u l=28.8u
xr2_04b o3 h4 VSS rppd w=1.5u l=28.8u
xr2_04c h4 o4 VSS rppd w=1.5u l=28.8u
xr2_04d h4 o4 VSS rppd w=1.5u l=28.8u

xr2_05a o4 h5 VSS rppd w=1.5u l=28.8u
xr2_05b o4 h5 VSS rppd w=1.5u l=28.8u
xr2_05c h5 o5 VSS rppd w=1.5u l=28.8u
xr2_05d h5 o5 VSS rppd w=1.5u l=28.8u

xr2_06a o5 h6 VSS rppd w=1.5u l=28.8u
xr2_06b o5 h6 VSS rppd w=1.5u l=28.8u
xr2_06c h6 o6 VSS rppd w=1.5u l=28.8u
xr2_06d h6 o6 VSS rppd w=1.5u l=28.8u

xr2_07a o6 h7 VSS rppd w=1.5u l=28.8u
xr2_07b o6 h7 VSS rppd w=1.5u l=28.8u
xr2_07c h7 o7 VSS rppd w=1.5u l=28.8u
xr2_07d h7 o7 VSS rppd w=1.5u l=28.8u

xr2_08a o7 h8 VSS rppd w=1.5u l=28.8u
xr2_08b o7 h8 VSS rppd w=1.5u l=28.8u
xr2_08c h8 o8 VSS rppd w=1.5u l=28.8u
xr2_08d h8 o8 VSS rppd w=1.5u l=28.8u

xr2_09a o8 h9 VSS rppd w=1.5u l=28.8u
xr2_09b o8 h9 VSS rppd w=1.5u l=28.8u
xr2_09c h9 o9 VSS rppd w=1.5u l=28.8u
xr2_09d h9 o9 VSS rppd w=1.5u l=28.8u

xr2_10a o9 h10 VSS rppd w=1.5u l=28.8u
xr2_10b o9 h10 VSS rppd w=1.5u l=28.8u
xr2_10c h10 o10 VSS rppd w=1.5u l=28.8u
xr2_10d h10 o10 VSS rppd w=1.5u l=28.8u

xr2_11a o10 h11 VSS rppd w=1.5u l=28.8u
xr2_11b o10 h11 VSS rppd w=1.5u l=28.8u
xr2_11c h11 o11 VSS rppd w=1.5u l=28.8u
xr2_11d h11 o11 VSS rppd w=1.5u l=28.8u

xr2_12a o11 h12 VSS rppd w=1.5u l=28.8u
xr2_12b o11 h12 VSS rppd w=1.5u l=28.8u
xr2_12c h12 o12 VSS rppd w=1.5u l=28.8u
xr2_12d h12 o12 VSS rppd w=1.5u l=28.8u

* The 10 ohm source on RSP carries R1's current, so the gain is R2/(R1 + 10 ohm). R2
* carries 12 x 10 ohm more to restore 12. The piece is 0.2 % of R2, so its own spread
* and drift move the gain by less than 0.01 %.
xr2s o12 VSS VSS rppd w=2u l=0.66u ; 120 ohm

* end dummies of the resistor array
xrd1 VSS VSS VSS rppd w=1.5u l=28.8u
xrd2 VSS VSS VSS rppd w=1.5u l=28.8u

* LAYOUT OF THE RESISTOR ARRAY
* One row of 54 identical units at one pitch, all in the same orientation: a dummy at
* each end, then the 52 active units. Counted from the first active unit, R1's units
* sit at positions 7 and 46 (xr1a, xr1b) and 18 and 35 (xr1c, xr1d), and R2's units
* fill the other positions in the order of their chain. R1 then shares the centroid
* and the second moment of the row, so linear and quadratic gradients cancel in R2/R1.
* RSP reaches R1 on its own wire from the pin (Kelvin), and IN_S is taken at R1's end
* of N1, not at MS, because any shared metal adds to R1. Each ohm in series with R1
* costs 0.02 % of gain, so R1's straps are wide metal of 2 ohm or less in all. R2's
* bottom end and the 120 ohm piece, which is no unit and sits outside the row, return
* to the VSS pin on their own wire, clear of the core's ground current.

* WIRE ESTIMATES
xcw1 N1 VSS cparasitic c=30f ; N1 to the pair's IN_S wells, and R1's straps
xcw2 G VSS cparasitic c=15f ; estimate
xcw3 OUT VSS cparasitic c=30f ; estimate: output to the pin
xcw4 RSP VSS cparasitic c=10f ; R1's straps along the array
xcw5 r1h VSS cparasitic c=10f ; R1's straps along the array
.ends sense
