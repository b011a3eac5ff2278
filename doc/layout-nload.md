# nload layout

The mirror load is one row of six identical sg13_lv_nmos 6u/6u cells from the kit's generator, inside a p-tap ring
on VSS. The block is 45.56 µm × 9.56 µm (435.6 µm²), drawn by layout/nload.tcl.

![nload layout, from its GDS by tools/layout_png.py](layout-nload.png)

## Floorplan and matching

From left to right the row holds a dummy, xd1, xo1, xo2, xd2 and a second dummy, so the two sides are placed ABBA:

| Position | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| Device | dummy | xd1 | xo1 | xo2 | xd2 | dummy |
| Left strip | VSS | DS | DR | no | nd | VSS |
| Right strip | VSS | nd | no | VSS | VSS | VSS |

The diode stack (xd1, xd2) and the mirror stack (xo1, xo2) share a centroid at the middle of the row, so a linear
gradient along the row shifts both stacks alike. The two devices of each series position are neighbours. xd1 sits
one pitch left of xo1 and xd2 one pitch right of xo2, so their offsets cancel over the stack. Every device conducts
from its left strip to its right strip, so no device is matched against one of the other orientation. The dummies have gate, source and drain on VSS, and LVS drops them, so the schematic has none.

Routing:
- Every gate has one poly contact on top. A Metal1 bus over the four gate contacts carries DS and drops onto the left
  strip of xd1.
- no is a Metal1 bridge between the facing strips of xo1 and xo2.
- nd runs on Metal2 under the row, from xd1's right strip to xd2's left strip.
- The VSS strips run down on Metal1 into the ring. Each dummy joins its gate contact to both of its strips.

The ring is 0.9 µm or more from the row, and no N+ area lies farther than about 4.5 µm from it, so LU.b holds
without a waiver. The no bridge (1.16 µm wide) and the DS bus above it (0.4 µm) are wide Metal1, and the bridge
stops 0.23 µm below the bus, over the 0.22 µm that the wide-metal rule asks for.

| Port | Layer | Where (µm from the block centre) |
|---|---|---|
| DS | Metal2 | x −0.2 to 0.2, top edge (y 4.35 to 4.75) |
| DR | Metal2 | x −6.98 to −6.68, top edge (y 4.35 to 4.75) |
| VSS | Metal1 | the ring, labelled at the bottom centre |

## Own row: mirror pole

The pole of the mirror sits inside the sense loop, so the row that we hold the block to is the mirror pole on DS,
gm of the diode stack over the DS capacitance. The deck benches/nload_pole.sp feeds DS with the pair's bias,
4.8 µA × (T + 273.15)/298.15, plus a unit AC current, holds DR at the DC level of DS, and finds the −3 dB frequency
of the current in DR. It also prints the DS capacitance from the DS admittance at 100 kHz.

The limit comes from the loop. On the schematic the worst phase margin is 64.7° (fast_hot, VCM at VDDA, 50 mV),
9.7° above the 55° that the macro needs, and each 100 fF added on DS costs about 0.8° there. We leave the load's
layout 1.4° of that margin, which is 165 fF more on DS at fast_hot and a block-alone pole of 5.0 MHz. With DS
loaded to that point, the stab bench gave 63.3° at the worst case. The rest of the margin is left for the pair, the
DAC and the wiring between blocks.

| Corner | Pole, schematic (MHz) | Pole, extracted (MHz) | DS capacitance, schematic (fF) | DS capacitance, extracted (fF) |
|---|---|---|---|---|
| tt | 6.67 | 6.58 | 904 | 918 |
| slow_cold | 7.00 | 6.90 | 876 | 890 |
| fast_hot | 5.80 | 5.73 | 945 | 958 |

The extracted figures come from `signoff run signoff/nload.toml -j 2` (SIGNOFF PASS, row met at 5.73 MHz, DRC
clean, 4 devices and 3 ports matched, 23.7 fF of wiring in all). The schematic figures come from
`signoff sim signoff/nload.toml pole --schematic`.

Note that the extracted wiring on DS is about 21 fF, more than the 15 fF estimate that the amplifier netlist carries
on DS for the pair, the load and the DAC together. Most of it is the fringe of the gate poly outside the channel
(about 4.3 fF a device in Magic's extraction), not the gate bus.

## Traps

| Symptom | Cause | Fix |
|---|---|---|
| GDS cell names such as `build/layout/nload` | Magic's `save build/layout/nload` renames the cell to the path it is saved under | `cd build/layout` and save by the bare name |
| a failed script leaves the last good nload.mag, which signoff then reads | the Makefile removes only the GDS | the script deletes its .mag and GDS before it draws |
