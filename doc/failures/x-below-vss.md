# X pulled below VSS at turn-on

DS and DR dipped to about −0.25 V just after EN at slow_cold, 0.05 V from the junction limit (review of the first
cut, schematic). Hand runs placed the dip on DR (X), on the X preset node joined to it, and on the inner node of the
mirror load's output stack.

## Cause

At EN the G preset, fed from BN, pulls G from RSN down to the replica's level within about 0.12 µs. Cc (0.5 pF)
couples that fall into X. The X preset, fed from BP, cannot lift X until BP settles about 0.25 µs after EN, so X has
nothing to hold it.

## Fix

An NMOS follower from VDDA with its gate on BN holds X near 0 V. It turns on with the G preset, because both take BN,
and is off at X's operating level (VGS about −0.2 V). The dip on DR fell to −0.06 V at slow_cold (hand run of the
wake deck, schematic). A weak NMOS on PRE_N also holds the G preset's idle sink node at VSS, which BN's fall at
turn-off had pulled to −0.24 V.
