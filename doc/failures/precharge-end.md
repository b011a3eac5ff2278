# Stage2 switching at the end of PRE

At ss, 1.08 V, 105 °C with wcs passives, OUT reached 380 mV during PRE and dipped to 245 mV as PRE ended, and G
jumped by 0.26 V (review of the first cut, schematic). Part of the dip was the G preset's level, part was the DAC
(doc/failures/dac-start.md), and part was stage2 itself.

## Cause

Stage2's load switch sits in the load's drain. While the stage is held off during PRE, the node between the load
and the switch rises to VDDA, and its charge is dumped onto G when the switch closes.

## Attempts

- Moving the switch to the load's source removed the dump, but the floating source then stepped by about 80 mV at
  the end of PRE and kicked BP through the load's 2 pF of gate capacitance, which upset the tail and the DAC feed.
- A weak keeper on the source could not hold it without letting the load run into G.
- Running stage2 through PRE (no RUN gating) removed every switch event, but stage2's load then pushed G, and with it
  the G preset replica's drain, 0.25 V above RSN, the replica's well, at the second rise of the wake deck (tt, VCM
  0.95 V).

## Fix

The drain switch and the RUN gating stay as they were. With the DAC preset, the X clamp and the shorter wake timer,
the dump no longer sets the wake-up time: the worst hand run over the corners, the crossings and codes 0 and ±15
was 1.58 µs on the schematic.
