# bdpair layout

The bulk-driven pair is a row of four n-wells, placed ABBA, inside a p-tap ring on VSS. Wells A and D hold side S
and sit on IN_S, wells B and C hold side R and sit on IN_R. The block is 102.3 µm × 22.8 µm (2328 µm²) and is
drawn by layout/bdpair.tcl from the kit's device generator.

![bdpair layout, from its GDS by tools/layout_png.py](layout-bdpair.png)

## Floorplan and matching

| Well | A | B | C | D |
|---|---|---|---|---|
| Side | S | R | R | S |
| Well and tap | IN_S | IN_R | IN_R | IN_S |
| Drains | DS | DR | DR | DS |
| Center (µm from the block center) | −38.37 | −12.79 | 12.79 | 38.37 |

Each well holds the two 40u/1.6u units of its half as one eight-finger 10u/1.6u device, which LVS merges with the
schematic's two ng=4 units. Source and drain strips alternate with a source at each end, so a half has five source
strips and four drain strips. This is the split that the kit's model assumes for an even finger count, and it keeps
the drain area on DS and DR small. Note that the generator names the outer strips drains, and the script wires them
to TAIL.

A one-finger 10u/1.6u dummy stands at each end of every well, 0.4 µm of field away from the end source strip. Its
gate, source and drain are strapped in Metal1 to the well's n-tap ring, so it is off, LVS drops it and it adds
nothing in simulation. The schematic has no dummies. All four wells are identical (23.6 µm × 13.0 µm, 2 µm apart,
where NW.b1 asks for 1.8 µm), so the two sides have the same well area and the same devices, and both centroids
fall on the block center. A gradient along the row therefore shifts both sides alike.

Every well has its own n-tap ring, labelled with its side's input. The p-tap ring is 0.65 µm from the outer wells.
There is no N+ area outside a well, so LU.b has nothing to check. Every wire wider than 0.3 µm (the dummy straps,
the well straps and the buses) keeps at least 0.39 µm from other nets, above the 0.22 µm of M1.e and the 0.24 µm of
Mn.e, and none is wider than 2.3 µm.

Routing:
- Every source strip has a full-length Via1 column and a Metal2 strip up to the TAIL bus (Metal3).
- Every drain strip has the same column and a Metal2 strip down past both drain buses (Metal3), with Via2 only on
  its own side's bus. DS strips cross the DR bus and DR strips cross the DS bus, so the two nets see the same
  Metal2.
- The gates are joined by the generator's Metal1 bars above and below the fingers. Two Metal2 stubs per well go up
  from the upper bar to the VG bus (Metal3).
- The IN_R bus (Metal1) lies north of the TAIL bus and the IN_S bus (Metal1) south of the DR bus, each tied to its
  two rings by a Metal1 strap.
- All six buses run the full length of the row, although DR and IN_R would need only its middle half.

| Port | Layer | Where (µm from the lower-left corner) |
|---|---|---|
| IN_R | Metal1 | bus at y 21.15 to 21.65 |
| TAIL | Metal3 | bus at y 19.95 to 20.45 |
| VG | Metal3 | bus at y 18.75 to 19.25 |
| DS | Metal3 | bus at y 3.45 to 3.95 |
| DR | Metal3 | bus at y 2.25 to 2.75 |
| IN_S | Metal1 | bus at y 1.05 to 1.55 |
| VSS | Metal1 | the substrate ring |

Every bus runs from x 0.95 to x 101.27 and is labelled at its middle.

The extracted wiring capacitance of the two sides agrees within 1 % (`signoff extract signoff/bdpair.toml bdpair`,
sum of the wiring capacitors on each net, extracted layout):

| Net | Side S | Side R |
|---|---|---|
| Input (IN_S, IN_R) | 52.5 fF | 52.2 fF |
| Drain (DS, DR) | 29.3 fF | 29.6 fF |

The split differs slightly because the IN_S bus lies beside the DR bus and the IN_R bus beside the TAIL bus. IN_S
couples 2.4 fF to the drains against 1.3 fF for IN_R, and IN_R couples 6.6 fF to TAIL against 5.5 fF for IN_S.

## Own row: capacitance at IN_S

IN_S is the node N1 in the macro. It sits inside the sense loop behind R1 (5 kΩ), so its capacitance is the one that
the pair's layout adds to the loop. The deck benches/bdpair_cin.sp biases the block as in the macro: 4.8 µA a side
from an ideal tail, VG from a replica of one pair unit at 2 µA as in vgen, both drains at 0.4 V, IN_S fed through
5 kΩ and IN_R through 10 Ω from VCM. It applies a unit AC voltage behind the 5 kΩ and reads the capacitance from the
admittance at IN_S at 3 MHz, the highest loop crossover. It runs at both common-mode ends.

| Corner | VCM | Schematic (fF) | Extracted layout (fF) |
|---|---|---|---|
| tt | 0.95 V | 322.9 | 350.9 |
| tt | VDDA | 319.5 | 348.0 |
| slow_cold | 0.95 V | 318.6 | 346.6 |
| slow_cold | VDDA | 316.8 | 345.0 |
| fast_hot | 0.95 V | 337.9 | 365.7 |
| fast_hot | VDDA | 332.8 | 361.4 |

The extracted figures come from `signoff run signoff/bdpair.toml -j 2` (SIGNOFF PASS, DRC clean, 8 devices and 7
ports matched, 191.8 fF of wiring in all, row met at 365.7 fF). The schematic figures come from
`signoff sim signoff/bdpair.toml cin --corner CORNER --schematic --at vcm=0.95,vdd`. The layout adds about 28 fF.

The limit of 425 fF comes from the loop. We ran the stab deck by hand with a capacitor added from N1 to ground
(schematic, every corner, both VCM ends, 10 mV and 50 mV). The worst phase margin is 64.7° at fast_hot, VCM at
VDDA and 50 mV, and 200 fF more on N1 lowers it to 64.1°, about 0.31° per 100 fF. At 10 mV the cost is smaller.
We leave the pair's layout 0.5° of the 9.7° above the 55° that the macro needs, which is 160 fF over the schematic's
338 fF, or about 500 fF in all. With R1 the N1 pole then still lies at 64 MHz, 20 times the highest crossover.

Magic does not extract the junction between the wells and the substrate, so no figure above contains it. We
estimate it from the kit's NWell-to-substrate diode of the isolation box (70 aF/µm² and 0.47 fF/µm at zero bias).
Each well has 306 µm² and 73 µm of edge, which gives about 37 fF at 0.9 V of reverse bias, or 75 fF a side. That
share is taken off the 500 fF, so the extracted figure is held to 425 fF.

## Traps

- Magic gives one dummy of each side a source area of 123 pm² in the extracted netlist and the others none. This
  is harmless, because all four terminals of a dummy are on the well's net.
- The cin deck holds one kit PMOS (the gate replica) that no layout contains, so signoff notes "decks with kit
  devices that are in no layout". This is expected.
- The missing well junction also applies once the macro's benches use the extracted pair, where IN_S and IN_R will
  each lack about 75 fF to VSS.
