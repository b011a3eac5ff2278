# Off current above the limit at code +15

The supply bench measured the off current at code 0 only. Once it ran the off window at every kind of fused code as
well, the macro drew 302 nA at fast_hot, VCM = VDDA, with code +15 on the trim pins, against a limit of 300 nA
(`signoff sim signoff/caelis.toml supply --corner fast_hot`, schematic with the drawn core extracted). Code 0 gave
239 nA, code −15 269 nA and code −0 231 nA in the same run.

## Cause

With EN low every logic cell leaks, and how much depends on the levels of its inputs. The trim pins are static and
may hold any fused code while the macro is off. The control logic had come out of the OpenROAD flow with an
sg13g2_inv_8 for ENA_N and sg13g2_nor3_2 cells for TP3 to TP0, whose wider devices leak in proportion. The
hand-placed logic before it had not been run at any code but 0 either.

## Fix

The flow keeps to the smallest drive of each cell (DONT_USE_CELLS in flow/config.mk). Timing has slack to spare,
since the slowest path is well under 1 ns against a 10 ns budget. The supply deck now runs the off window at codes
+15, −15 and −0 before code 0 and prints the worst of the four as iq_off_na, and code 0's own figure as
iq_off_code0_na.

With the smaller cells the worst is 251.5 nA at code +15 and VCM = VDDA, 238.3 nA at −15 and 203.6 nA at −0, at
fast_hot (same command, schematic with the drawn core extracted). The flow's slack stays positive at both corners
(doc/ctrl.md).
