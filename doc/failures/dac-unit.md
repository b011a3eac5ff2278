# Trim DAC unit out of scale

In the first runs of the trim DAC inside the macro, code +15 put OUT at 0.93 V and code −15 at 3 µV (hand runs,
tt, 1.2 V, 25 mV, schematic). Once that was corrected, a generator with 17 reference units gave an LSB of about
0.75 mV, so code 15 would have reached only 11.3 mV against the 12 mV the specification asks.

## Cause

The DAC makes its unit as the current fed into BD divided by the number of reference units. Bias fed 1 µA into
BD, four times what the DAC was sized for. The later 17 references were chosen against a bulk transconductance
taken from an earlier version of the pair's bias, while the pair now carries about 4.8 µA a side (22 µS).

## Fix

BD is fed from a stack of four PMOS unit fingers, a quarter of a unit's current (0.29 µA at tt), and the DAC's
generator uses 15 references, which makes the unit about 19 nA. In the whole circuit one code step is then
0.855 mV at 25 mV and the ±15 codes reach 12.8 mV and 13.1 mV (hand DC runs at tt, 1.1 V, schematic).
