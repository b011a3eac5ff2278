* Operating-point hint for the decks that run with EN high
* The logic's state is the one thing that ngspice's homotopy can get wrong: under large
* gmin the wake ramp and END can read either way, and then half the analog core is in
* the wrong configuration. These values only start the search; the result is the
* circuit's own.
.nodeset v(xdut.ena)={vdd} v(xdut.ena_n)=0 v(xdut.end)={vdd} v(xdut.pre)=0 v(xdut.xwake.ramp)=0

* The trim DAC's reference loop is the other: from scratch, one operating point in about
* a hundred at slow_cold with mismatch ended in NaN. Mid-range levels of its nodes let
* every one converge (hand rerun of that sample).
.nodeset v(xdut.bd)=0.65 v(xdut.xamp.gate)=0.27 v(xdut.xamp.ref)=0.28 v(xdut.xamp.xdref.hold)=0.28

* The sense cell's output chain is the third. From scratch, Newton's first steps put the
* rppd units far outside their range, and in about one run in a hundred with mismatch
* every homotopy failed (doc/failures/operating-point-from-scratch.md). Starting OUT, N1,
* G and the chain's taps near the ideal transfer fixed both cases found.
.nodeset v(out)={12*vsense} v(xdut.n1)={vcm-vsense} v(xdut.g)={vcm-0.4}
.nodeset v(xdut.xsense.r1h)={vcm-vsense/2} v(xdut.xsense.h1)={11.5*vsense} v(xdut.xsense.o1)={11*vsense}
.nodeset v(xdut.xsense.h2)={10.5*vsense} v(xdut.xsense.o2)={10*vsense} v(xdut.xsense.h3)={9.5*vsense}
.nodeset v(xdut.xsense.o3)={9*vsense} v(xdut.xsense.h4)={8.5*vsense} v(xdut.xsense.o4)={8*vsense}
.nodeset v(xdut.xsense.h5)={7.5*vsense} v(xdut.xsense.o5)={7*vsense} v(xdut.xsense.h6)={6.5*vsense}
.nodeset v(xdut.xsense.o6)={6*vsense} v(xdut.xsense.h7)={5.5*vsense} v(xdut.xsense.o7)={5*vsense}
.nodeset v(xdut.xsense.h8)={4.5*vsense} v(xdut.xsense.o8)={4*vsense} v(xdut.xsense.h9)={3.5*vsense}
.nodeset v(xdut.xsense.o9)={3*vsense} v(xdut.xsense.h10)={2.5*vsense} v(xdut.xsense.o10)={2*vsense}
.nodeset v(xdut.xsense.h11)={1.5*vsense} v(xdut.xsense.o11)={vsense} v(xdut.xsense.h12)={0.5*vsense}

* The DAC feed's VGS-over-R leg is the fourth. Its rppd legs are far outside their range
* in the first steps from scratch, and one dac run at tt with mismatch (sample 1, code +7)
* failed in every homotopy. The levels below, those of the typical part, let it converge
* (hand rerun of that sample).
.nodeset v(xdut.xbias.ztc_feed)=0.62 v(xdut.xbias.ztc_gate)=0.6 v(xdut.xbias.ztc_drain)=0.68
.nodeset v(xdut.xbias.ztc_top)=0.38 v(xdut.xbias.ztc_r1)=0.33 v(xdut.xbias.ztc_r2)=0.285
.nodeset v(xdut.xbias.ztc_r3)=0.235 v(xdut.xbias.ztc_r4)=0.19 v(xdut.xbias.ztc_r5)=0.14
.nodeset v(xdut.xbias.ztc_r6)=0.095 v(xdut.xbias.ztc_r7)=0.048 v(xdut.xbias.ztc_bottom)=0
.nodeset v(xdut.xbias.ztc_diode)={vdd-0.36} v(xdut.xbias.ztc_out)=0.65 v(xdut.xbias.bf)=0.65

* The wake timer's resistor chain is the fifth. With the flat DAC feed in the netlist the
* mismatch draws moved, and three runs with mismatch (dac at slow_cold, samples 7 and 11,
* and gain at fast_hot, sample 18) failed from scratch. The chain sits at VSS with EN
* high. This hint lets all three converge, and a fourth (dac at slow_cold, VCM = VDDA,
* sample 3), which failed when stage2's Rz node was hinted as well (hand reruns).
.nodeset v(xdut.xwake.r1)=0 v(xdut.xwake.r2)=0 v(xdut.xwake.r3)=0 v(xdut.xwake.r4)=0 v(xdut.xwake.r5)=0
.nodeset v(xdut.xwake.rb)=0 v(xdut.xwake.rs)=0

* Even so, the plain Newton iteration from the hint has not converged in these benches:
* ngspice always goes on to gmin stepping. Going there at once saves the iterations before
* it (hand reruns: 33 s against 27 s for the dac deck, results equal to 1e-7 mV).
.option noopiter
