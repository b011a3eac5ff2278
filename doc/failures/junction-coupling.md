# Junctions lifted at turn-off

The first whole-circuit wake runs reported a largest PMOS forward bias of 0.25 V at slow_cold, 0.22 V at tt and
0.15 V at fast_hot, against the 0.3 V limit (hand runs of the wake deck, schematic). The worst nodes were the
internal nodes of the BD feed stack in bias (0.251 V), stage2's X replica feed (0.225 V) and the tail's switch node
(0.20 V), each above VDDA, its well.

## Cause

Each of these nodes sits between a mirror PMOS on BP and an enable switch. At turn-off the switch opens first and
BP was then pulled to VDDA within a few ns, so the mirror gates coupled the floating nodes above the rail.

## Fix

BP is now pulled up by a weak 0.15/2 µm PMOS and reaches VDDA in about 0.5 µs, slowly enough for the mirror devices
to carry the coupled charge away. The largest forward bias at slow_cold fell to 0.063 V, now at a node inside the
wake cell's NOR gate (hand run of the wake deck at slow_cold, code 0, VCM = 0.95 V). Wake-up at code 0 did not
change.
