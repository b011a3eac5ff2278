* pair gate bias
.subckt vgen VSS TAIL VG BN ENA ENA_N
* The replica is one unit of the pair with its well on its source. At twice a
* unit's share of the tail it holds the pair's wells about 0.14 V above TAIL.
xrep VG VG TAIL TAIL sg13_lv_pmos w=40u l=1.6u ng=4 ; one pair unit
xsw VG ENA vs VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; enable, short channel for low leakage
xsnk vs BN VSS VSS sg13_lv_nmos w=8u l=4u ng=4 ; four bias units, 2 uA

* OFF STATE
xlow VG ENA_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; VG held low while off
.ends vgen
