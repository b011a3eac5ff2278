* bulk-driven input pair
.subckt bdpair TAIL VG IN_S IN_R DS DR VSS
* SIDE S, wells on IN_S
* Each side is four 40u/1.6u units in two n-wells (ABBA), 256 um2 a side, W/L 100,
* so that 4 uA a side stays in weak inversion and ΔVT at the wells stays near 1 mV.
xs1 DS VG TAIL IN_S sg13_lv_pmos w=40u l=1.6u ng=4 ; half A, unit 1
xs2 DS VG TAIL IN_S sg13_lv_pmos w=40u l=1.6u ng=4 ; half A, unit 2
xs3 DS VG TAIL IN_S sg13_lv_pmos w=40u l=1.6u ng=4 ; half D, unit 1
xs4 DS VG TAIL IN_S sg13_lv_pmos w=40u l=1.6u ng=4 ; half D, unit 2

* SIDE R, wells on IN_R
xr1 DR VG TAIL IN_R sg13_lv_pmos w=40u l=1.6u ng=4 ; half B, unit 1
xr2 DR VG TAIL IN_R sg13_lv_pmos w=40u l=1.6u ng=4 ; half B, unit 2
xr3 DR VG TAIL IN_R sg13_lv_pmos w=40u l=1.6u ng=4 ; half C, unit 1
xr4 DR VG TAIL IN_R sg13_lv_pmos w=40u l=1.6u ng=4 ; half C, unit 2

.ends bdpair
