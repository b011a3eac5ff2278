# Mirror ratios off by half

In the first operating point of the whole circuit (hand run, tt, 1.1 V, 25 mV, schematic) the PMOS bias diode
carried 3.0 µA instead of 2.0 µA, the tail 11.8 µA instead of 8 µA and the stage2 load 24.4 µA. The common source
then ran at five times a load side's current instead of four, X sat 28 mV above DS, and the input offset was
0.94 mV with no mismatch.

## Cause

The NMOS sink that fed the PMOS diode was one 8u/4u device against a 4u/4u reference diode. The kit's lv NMOS has
a strong narrow-width effect below about 10 µm (VT 0.214 V at 2 µm, 0.200 V at 5 µm, 0.183 V at 10 µm, hand DC
runs at tt), so the two devices were not a 2:1 pair.

## Fix

Every mirror is now built from identical unit fingers: NMOS 2u/4u and PMOS 10u/1u, with ratios set by the number
of fingers. The tail also carries vgen's 2 µA, so that the pair gets exactly a quarter of the stage2 current. The
same hand run then gave 11 µV between N1 and RSN and DR within 0.4 mV of DS.
