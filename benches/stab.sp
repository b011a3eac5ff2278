CAELIS sense-loop gain, loop opened at G
* The blocks of the top cell are wired here as in cells/caelis.spice, with G split into
* g_amp (stage2 output) and g_ms (MS gate) around an AC voltage injection. The
* injection sees the stage2 output on one side and only a gate on the other, so
* T = -v(g_amp)/v(g_ms) is the loop gain.
.include ../cells/amp.spice
.include sources.spice

* The operating-point hint of enabled.spice, for this deck's own node names
.nodeset v(ena)={vdd} v(ena_n)=0 v(end)={vdd} v(pre)=0 v(xwake.ramp)=0
.nodeset v(bd)=0.65 v(xamp.gate)=0.27 v(xamp.ref)=0.28 v(xamp.xdref.hold)=0.28
.param vdd=1.2 vcm=1.1 vsense=0.025

xwake vdda 0 en end wake
xbias vdda 0 iref tail bp bn bd ena ena_n bias
xamp vdda 0 tail n1 rsn g_amp bp bn bd ena ena_n pre tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 amp
vinj g_ms g_amp dc 0 ac 1
xsense rsp n1 g_ms out 0 sense
xctrl vdda 0 en end trim4 trim3 trim2 trim1 trim0 ena ena_n pre tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 ctrl

ven en_in 0 {vdd}
vt4 trim4_in 0 0
vt3 trim3_in 0 0
vt2 trim2_in 0 0
vt1 trim1_in 0 0
vt0 trim0_in 0 0

.control
ac dec 50 100 10g
let loop = -v(g_amp) / v(g_ms)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

* LOOP GAIN FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_db loop_deg

meas ac gain_low_db find loop_db at=100
meas ac phase_low find loop_deg at=100
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1
meas ac f180 when loop_deg=-180 fall=1
meas ac gm_db find loop_db at=f180

* A loop that is dead, open or of the wrong sign gives no margin: below 20 dB, or
* with more than 30 degrees at 100 Hz, the margin is printed as -999.
let alive = (gain_low_db gt 20) * (abs(phase_low) lt 30)
let pm_deg = alive * (180 + phase_ugf) + (1 - alive) * (-999)
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
