# Model wake-up shorter than the circuit's

The behavioural model's wake-up came out 7 % to 55 % shorter than the whole circuit's over the three corners and both
ends of the common mode (model bench, `signoff sim signoff/caelis.toml model --corner tt,slow_cold,fast_hot -j 2`,
schematic with the drawn core extracted). The worst is tt with VCM = VDDA: 0.55 µs against 1.22 µs, with the model
peaking at the settled 299 mV where the circuit overshoots to 450 mV.

Cause: the model starts the loop at END from the landing points of G and X read just before PRE falls. In the
circuit, G rises by about 130 mV in the 4 ns after PRE falls as stage2's switches close, then falls 78 mV below its
settled level, and the pair's gate bias VG is still 0.2 V short of its settled level, so the first stage's gain is
low while the loop recovers.

Fix: not made yet. The row model_wakeup is pending. The next step is a block deck that holds the amplifier's input
with the servo through END, which gives the kick on G and the settling of the first stage without closing the sense
loop.
