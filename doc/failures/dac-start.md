# Trim DAC slow to start

In the first cut, codes ±15 woke up 0.6 µs to 0.8 µs later than code 0, and code −15 took 2.03 µs at ss, 1.08 V,
105 °C with wcs passives (schematic, review of the first cut). The DAC's gate line settled about 2.1 µs after EN.

## Cause

The reference loop integrates on its 0.34 pF hold capacitor, and at start-up the only current that charges it is
I_BD, about 0.29 µA. BD itself waits for BP to settle (about 0.35 µs), then the capacitor slews at about 0.85 V/µs to
its 0.3 V level. Behind the slew the loop's zero (a triode NMOS of about 1 MΩ at slow_hot) left a slow tail.
Neither a smaller hold capacitor nor a stronger follower helps: the crossover is tied to the capacitor by the loop
gain, so the slew time stays near ΔV·(gm/I) divided by the crossover.

## Fix

During PRE a replica diode fed from one BP finger presets the hold capacitor and REF to the level the loop settles
at. The follower was split out (dacdrive) and made eight times stronger, and the unit array became a cell of its
own.

Two attempts on the way failed:
- 0.5/2 µm preset switches, chosen against leakage, dumped enough charge on REF at the end of PRE to move the gate
  line by 25 mV, which the loop then took 0.4 µs to remove.
- 0.15/0.5 µm switches dropped 30 mV to 60 mV between the replica and REF, because the loop's current error flows
  through them during PRE.

The 0.5/0.13 µm switches that remain gave code −15 at slow_hot (the crossing above) 1.58 µs in hand runs of the
wake deck on the schematic, against 2.03 µs before.
