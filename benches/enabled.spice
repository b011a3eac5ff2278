* Operating-point hint for the decks that run with EN high
* The logic's state is the one thing that ngspice's homotopy can get wrong: under large
* gmin the wake ramp and END can read either way, and then half the analog core is in
* the wrong configuration. These values only start the search; the result is the
* circuit's own.
.nodeset v(xdut.ena)={vdd} v(xdut.ena_n)=0 v(xdut.end)={vdd} v(xdut.pre)=0 v(xdut.xwake.ramp)=0
