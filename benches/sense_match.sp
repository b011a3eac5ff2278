CAELIS gain resistors: R2/R1 of the sense cell under the kit's mismatch, one sample
* Not a bench of the sign-off. It runs by hand once a seed, with the seed line rewritten,
* from a folder whose .spiceinit loads the kit's OSDI models and puts the project's root
* on the sourcepath (doc/sense.md). MS is held off and R2/R1 read from the pin currents.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.option seed=1
.include cells/sense.spice

* R1 ACROSS 25 MV, R2 AT 300 MV, MS OFF
vrsp rsp 0 1.1
vn1 n1 0 1.075
vg g 0 1.2
vout out 0 0.3
xdut rsp n1 g out 0 sense

.control
set num_threads=1
op
let ratio = (0.3 / -i(vout)) / (0.025 / -i(vrsp))
print ratio
.endc
.end
