* CAELIS high-side current-sense front end
.subckt caelis VDDA VSS RSP RSN OUT EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF
xwake VDDA VSS EN END wake
xbias VDDA VSS IREF TAIL BP BN BD ENA ENA_N bias
xamp VDDA VSS TAIL N1 RSN G BP BN BD ENA ENA_N PRE TP3 TP2 TP1 TP0 TN3 TN2 TN1 TN0 amp
xsense RSP N1 G OUT VSS sense

* The logic comes last: ngspice draws mismatch in instance order, so a new route of
* the logic leaves every analog device's draw as it was.
xctrl VDDA VSS EN END TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENA ENA_N PRE TP3 TP2 TP1 TP0 TN3 TN2 TN1 TN0 ctrl
.ends caelis
