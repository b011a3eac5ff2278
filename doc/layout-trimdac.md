# trimdac layout

The unit array of the trim DAC is 132 identical sg13_lv_nmos 0.6u/10u cells from the kit's generator, each with one
poly contact on top, inside a p-tap ring on VSS. The block is 99.88 µm × 29.20 µm (2916.5 µm²), drawn by
layout/trimdac.tcl.

![trimdac layout, from its GDS by tools/layout_png.py](layout-trimdac.png)

## Floorplan and matching

Every unit is its three devices stacked in one column, s1 at the bottom with its source on VSS. Six unit columns of
five units hold the 30 active units. A dummy column on each side (five dummy units each) and a dummy row above and
below (two dummy units each, three devices side by side) close the array, so every active device has a device of
the same size on all four sides at the same pitch. That makes 14 dummy units, and the size table of
cells/trimdac.tcl carries `dummies 14`. The four corners are empty.

Neighbouring columns face each other alternately with their source sides (0.6 µm gap) and with their drain sides
(1.2 µm gap). Every unit column therefore has one gap of each kind beside it, and all units see the same
surroundings, mirrored for half of them. The row pitch is 1.6 µm.

The unit plan, top row first (R reference, L least significant bit, a number the segment):

| Row | c1 | c2 | c3 | c4 | c5 | c6 |
|---|---|---|---|---|---|---|
| 5 | R | 7 | 1 | R | 6 | R |
| 4 | 2 | R | R | 3 | R | 4 |
| 3 | R | 5 | L | R | 5 | R |
| 2 | 4 | R | 3 | R | R | 2 |
| 1 | R | 6 | R | 1 | 7 | R |

- The two units of each segment sit opposite each other through the centre of the array, so every segment's
  centroid is the centre.
- Fifteen units a side cannot all be paired. The odd reference unit and the LSB unit take the two places next to
  the centre, so the centroids of the reference group and of the switched group lie 0.40 µm either side of the
  centre along x, and on it along y.
- Among the point-symmetric assignments, this is one of those with the fewest neighbours of the same kind (seven
  pairs in the whole array).
- The segments are ordered so that the running sum of their squared distances from the centre stays close to that
  of as many average units, so a bowl-shaped gradient does not build up along the code.

## Routing

| Net | Route |
|---|---|
| GATE | Metal2 line down the middle of each unit column, via'd to every gate contact, into a Metal2 bus above the top dummy row |
| stack nodes | Metal1 straps at the column edges, n1 on the drain side between s1 and s2, n2 on the source side between s2 and s3 |
| VSS | Metal2 strip over each source-side gap, via'd to every s1 source and into the ring. Dummy gates reach the ring on Metal2 (dummy columns) or on one Metal1 line (dummy rows) |
| REF, SEG1 to SEG7, LSB | s3's drain on Metal1 into the drain-side gap, a Metal2 lane to a Metal3 track of its net in that unit row, and a Metal2 bus per net right of the array. REF's bus stands 1 µm clear of the others |

The straps run from 5.16 µm to 5.42 µm off the device centre, 0.1 µm outside the pads, because the generator's Metal1
gate contact ends only 0.08 µm from the source and drain pads.

The ring is 0.5 µm or more from the nearest device, and no N+ area lies farther than about 14 µm from it, so LU.b
holds without a waiver. Apart from the Metal1 corners where a strap meets its pad (0.36 µm by 0.46 µm), the only wide
metal is the VSS strips (1.19 µm of Metal2), which are 0.4 µm or more from any other net.

| Port | Layer | Where (µm from the array centre) |
|---|---|---|
| GATE | Metal2 | x −0.15 to 0.15, top edge (y 14.67 to 14.97) |
| REF | Metal2 | x 46.82 to 47.02, top edge |
| SEG1 to SEG7, LSB | Metal2 | 0.2 µm wide at a 0.5 µm pitch, from x 48.32 (SEG1) to 52.02 (LSB), top edge |
| VSS | Metal1 | the ring, labelled at the bottom centre |

## Own row: capacitance on GATE

The gate-line driver (dacdrive) charges GATE, and the gate line's pole sits inside the DAC reference loop. The row
holds the capacitance on GATE that the array presents. The deck benches/trimdac_gate.sp feeds REF with the PTAT
bias, 0.29 µA × (T + 273.15)/298.15, makes the gate follow REF as the driver does, holds the switched drains at
0.35 V and reads the capacitance from the gate current at 10 kHz. It prints 999 pF when the gate or the unit
current is out of range, so a broken array cannot pass. Code +15 is taken because it is the loop's worst case. At
code 0 the switched drains sit at VSS and GATE carries 0.7 pF more, yet the loop keeps about 2° more margin (hand
run of a code-0 copy of the dacstab deck at fast_hot).

The limit of 3.7 pF comes from the loop. Hand runs of the dacstab bench at fast_hot with a capacitor added on GATE
gave the margins below. Each of them is `signoff sim CONFIG dacstab --corner fast_hot`, where CONFIG is a
configuration under build/ that includes signoff/caelis.toml and points trimdac at a copy of its schematic with the
capacitor added.

| Added on GATE (pF) | 0 | 0.5 | 1.0 |
|---|---|---|---|
| DAC loop margin, fast_hot, VCM 0.95 V (°) | 58.4 | 56.9 | 55.6 |

We allow the array's layout 0.5 pF over the schematic's 3.22 pF at fast_hot, about 1.5° of the loop's 3.4° above
its 55°. The rest is left for the driver, dacref and the wiring between the blocks.

## Results

`signoff run signoff/trimdac.toml -j 2` ends in SIGNOFF PASS. DRC is clean in the kit's deck, LVS matches 132
devices and 11 ports, and the extraction holds 304 fF of wiring.

| gate_pf (pF) | tt | slow_cold | fast_hot |
|---|---|---|---|
| extracted layout, from the run above | 3.14 | 3.04 | 3.39 |
| schematic, `signoff sim signoff/trimdac.toml gate --schematic` | 2.98 | 2.88 | 3.22 |

Wiring capacitance per net in the same extraction (`signoff extract signoff/trimdac.toml trimdac`, every Cw on the
net summed):

| Net | GATE | REF | SEG1 to SEG7 | LSB |
|---|---|---|---|---|
| Wiring (fF) | 183 | 45 | 18 to 21 | 11 |

Note the following for the macro.
- The wiring on GATE is nearly all inside the kit's cell. A lone cell extracts 2.6 fF on its gate from its poly end
  caps and gate contact strip, about 230 fF over 90 gates before the neighbours shield part of it.
- REF carries 45 fF in the array alone, against the 5 fF estimate in cells/amp.spice. With the extracted array in
  the macro (a hand run of the same kind, with trimdac given its layout and parasitics "c"), the DAC loop crossed
  over at 1.45 MHz instead of 1.66 MHz at fast_hot, and its margin rose from 58.4° to 60.1°. With the Cw capacitors
  removed from the extracted netlist the loop gave 1.67 MHz and 58.7°, and the schematic with 45 fF added on REF
  alone gave 1.43 MHz and 61.0°. The change therefore comes from the wiring on REF.
- REF couples 26 fF in all to the SEG and LSB nets, most of it along the Metal3 tracks, so a segment that switches
  kicks REF. We have not simulated the size of that kick.
- Magic writes `pre_layout=0` on the extracted devices. The kit's lv model then shortens its gate overlap (lov from
  29 nm to 20 nm) and expects the extraction to supply the rest, so an extracted device alone is not comparable with
  its schematic twin. Compare whole runs.

## Traps

| Symptom | Cause | Fix |
|---|---|---|
| "vector vgate is not available" in the gate deck | every ngspice analysis opens a new plot, so a vector of the operating point is gone after `ac` | the deck judges the operating point before the `ac` run and keeps the verdict in a shell variable |
