* first-stage NMOS mirror load
.subckt nload DS DR VSS
* Each side is two 6u/6u devices in series (W/L 0.5, 72 um2): VGS near 0.44 V at
* slow_cold leaves the pair 0.3 V of VSD at VCM = 0.95 V, and gm/ID near 9 keeps
* the load's share of the offset near 1.2 mV.
xd1 DS DS nd VSS sg13_lv_nmos w=6u l=6u ng=1 ; diode, upper
xd2 nd DS VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ; diode, lower
xo1 DR DS no VSS sg13_lv_nmos w=6u l=6u ng=1 ; mirror, upper
xo2 no DS VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ; mirror, lower
.ends nload
