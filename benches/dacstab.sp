CAELIS trim DAC reference loop gain, loop opened at the gate-line driver
* The blocks are wired here as in cells/amp.spice and cells/caelis.spice, except that
* the driver's gate takes BD through an AC voltage injection. BD is held only by the
* level shift and small gates, and the driver's input is a gate, so T = -v(bd)/v(bd_drive).
.include ../cells/amp.spice
.include sources.spice

.nodeset v(ena)={vdd} v(ena_n)=0 v(end)={vdd} v(pre)=0 v(xwake.ramp)=0
.nodeset v(bd)=0.65 v(gate)=0.27 v(ref)=0.28 v(xdref.hold)=0.28
.param vdd=1.2 vcm=1.1 vsense=0.025

xwake vdda 0 en end wake
xbias vdda 0 iref tail bp bn bd ena ena_n bias

* AMP, DRIVER OPENED
xpair tail vg n1 rsn ds dr 0 bdpair
xvgen 0 tail vg bn ena ena_n vgen
xload ds dr 0 nload
xdac 0 gate ref seg1 seg2 seg3 seg4 seg5 seg6 seg7 lsb trimdac
xdsw 0 ds dr seg1 seg2 seg3 seg4 seg5 seg6 seg7 lsb tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 trimswitch
xdref vdda 0 bd bp pre ref dacref
vinj bd_drive bd dc 0 ac 1
xddrive vdda 0 bd_drive gate dacdrive
xstage2 vdda 0 rsn n1 dr g bp bn ena ena_n pre stage2
xcw1 vg 0 cparasitic c=20f
xcw2 ds 0 cparasitic c=15f
xcw3 dr 0 cparasitic c=15f
xcw4 gate 0 cparasitic c=30f
xcw5 ref 0 cparasitic c=5f
xsense rsp n1 g out 0 sense
xctrl vdda 0 en end trim4 trim3 trim2 trim1 trim0 ena ena_n pre tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 ctrl

* Code +15, so that every output unit hangs on the gate line through a closed switch
ven en_in 0 {vdd}
vt4 trim4_in 0 0
vt3 trim3_in 0 {vdd}
vt2 trim2_in 0 {vdd}
vt1 trim1_in 0 {vdd}
vt0 trim0_in 0 {vdd}

.control
ac dec 50 1k 1g
let loop = -v(bd) / v(bd_drive)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac gain_low_db find loop_db at=1k
meas ac phase_low find loop_deg at=1k
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1

* A dead or inverted loop gives no margin: below 20 dB, or more than 30 degrees
* from zero at 1 kHz, the margin is printed as -999.
let alive = (gain_low_db gt 20) * (abs(phase_low) lt 30)
let pm_deg = alive * (180 + phase_ugf) + (1 - alive) * (-999)
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
