* CAELIS common testbench fixture
* Every deck includes this file and drives en_in and trim4_in to trim0_in.

.include ../cells/amp.spice
.include ../cells/caelis.spice
.include sources.spice

* DEVICE UNDER TEST
xdut vdda 0 rsp rsn out en trim4 trim3 trim2 trim1 trim0 iref caelis
