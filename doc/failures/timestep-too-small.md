# Transients that stopped with "timestep too small"

Wake-up transients stopped with "timestep too small" at the EN edges or at the end of PRE, with the trouble
reported at RSN, RSP or a bias node. In one batch of the 18 wake runs (three corners, both VCM ends, codes 0, +15
and −15) two failed, and with the EN edges moved by a few ns one failed (hand runs of the wake deck, schematic).

## Cause

Not pinned down. At the failing time steps nothing in the analog core moved: only the EN buffer was switching.
The stand-by replica diodes in stage2 sat at zero current, with their nodes set only by leakage, and the kit's
PSP devices add internal gate nodes with very small time constants. Runs passed or failed with small changes of
edge timing, which points at the step control rather than at the circuit.

## Fix

- The idle replica nodes in stage2 are now held (the G replica's node at RSN outside PRE, the X replica's at VSS),
  and each local net of stage2 carries a small wire estimate.
- The project's ngspice options add trtol=1 and chgtol=1e-16. trtol=1 alone still failed 2 of the 18 runs of the
  planted fault that keeps the bias from starting, where many nodes float. With both options every batch passed:
  the 18 runs as signed off, twice with the EN edges moved by a few ns, and the 18 runs of the planted fault twice,
  for 6 % to 90 % more CPU time in those runs (hand batches of the wake deck, schematic).

The sign-off runs are the check that this still holds: a run that stops is an error, never a pass.
