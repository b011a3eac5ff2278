* two-stage amplifier with bulk-driven input
.subckt amp VDDA VSS TAIL IN_S IN_R G BP BN BD ENA ENA_N PRE TP3 TP2 TP1 TP0 TN3 TN2 TN1 TN0
xpair TAIL VG IN_S IN_R DS DR VSS bdpair
xvgen VSS TAIL VG BN ENA ENA_N vgen
xload DS DR VSS nload
xdac VSS GATE REF SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 LSB trimdac
xdsw VSS DS DR SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 LSB TP3 TP2 TP1 TP0 TN3 TN2 TN1 TN0 trimswitch
xdref VDDA VSS BD BP PRE REF dacref
xddrive VDDA VSS BD GATE dacdrive
xstage2 VDDA VSS IN_R IN_S DR G BP BN ENA ENA_N PRE stage2

* WIRE ESTIMATES
xcw1 VG VSS cparasitic c=20f ; estimate: gate bus of the pair
xcw2 DS VSS cparasitic c=15f ; estimate: pair, load and DAC
xcw3 DR VSS cparasitic c=15f ; estimate: pair, load, DAC and stage2
xcw4 GATE VSS cparasitic c=30f ; estimate: gate line across the unit array
xcw5 REF VSS cparasitic c=5f ; estimate

* N-WELL JUNCTIONS OF THE PAIR
* Magic's extraction leaves out the well-to-substrate junction of bdpair, so the kit's
* n-well diode stands in for each drawn well (23.58 x 12.98 um in layout/bdpair.tcl,
* about 43 fF at 1 V), wells A and D on IN_S, B and C on IN_R.
xnwa IN_S VSS ddnwpsub w=23.58u l=12.98u
xnwb IN_R VSS ddnwpsub w=23.58u l=12.98u
xnwc IN_R VSS ddnwpsub w=23.58u l=12.98u
xnwd IN_S VSS ddnwpsub w=23.58u l=12.98u
.ends amp
