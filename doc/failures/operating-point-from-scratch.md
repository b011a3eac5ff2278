# Operating points from scratch that did not converge

In the sign-off spec run of the whole circuit (`signoff run signoff/caelis.toml`, run as the clean baseline of the
faults check), two of about 260 DC runs with mismatch gave no value:
- trim bench, tt, VCM = VDDA, sample 5: the operating point at 4 mV, after those at 15 mV and 35 mV had converged;
- dac bench, slow_cold, VCM = VDDA, sample 18: the operating point at code +4.

In both, dynamic and true gmin stepping, source stepping and the transient operating point all failed. The logs
show the sense cell's rppd units (r3_cmc) warning of voltages far beyond their range, a singular matrix at an
internal node of one of R2's units, and then NaN on every node: an iteration from scratch that ran away in the
output chain. The circuit itself has a solution there: a DC sweep of the shunt source from 15 mV went through 4 mV
smoothly (OUT 42.75 mV, an offset of -0.44 mV, hand run of the failing trim sample).

## Cause

Each point is an `op` from scratch, which in ngspice does not start from the previous solution. Nothing told the
homotopy where OUT, N1, G and the eleven taps of R2 lie, and the rppd model does not survive the first Newton steps
from zero there.

## Attempts

1. DC sweeps instead of separate operating points (the trim deck's three points from one sweep of the shunt source,
   the dac deck's codes from a swept code source decoded to the pins). The trim case converged, but the code steps
   of the dac deck still fell back to gmin stepping at every code, ran 1.7 times longer, and three of 40 slow_cold
   samples failed in the transient fallback (`signoff sim signoff/caelis.toml dac --corner slow_cold --samples 20`).
   Dropped.
2. A hint for the output chain in benches/enabled.spice, which every deck with EN high includes: OUT at 12 times the
   shunt voltage, N1 at RSN, G 0.4 V below the common mode, and each tap of R2 on the ideal divider. Both failing
   runs then converge, in 3 s instead of a failure after 54 s (trim) and in 33 s (dac), with their decks unchanged.
   Kept.
3. The 200-sample run of the dac bench at tt (`make mc`) then failed once, at code -9 of sample 83, the same way
   (trouble at RSN). Hints for the amplifier's own nodes as well (the tail, the pair's gates and drains, BP, BN and
   stage2's load drain, at their tt levels) made that run converge in 3 s, but in the whole 200-sample rerun two
   other samples failed instead (62 at code +15 and 145 at code -13, trouble at the bench's IREF mirror), which
   had converged before. A hint moves the homotopy's path rather than making it safe, so this one was dropped and
   the hints stand as in attempt 2, under which the three sign-off corners converged in every run.

The failure is not solved: about one sample in 200 still gives no value at some code. With the routed logic
instanced last in the top cell every draw changed, and the rerun of `make mc` at commit 544c66c had two such samples
(45 and 196) out of 200. The 200-sample record
(doc/monte-carlo.md) lists it; a path to the operating point that does not depend on where ngspice starts (a code
sweep that follows the circuit continuously from code 0) is left open.

The DAC feed's VGS-over-R leg (cells/bias.spice) brought a new case. Its eight rppd legs warned of voltages beyond
their range in the first steps from scratch, and sample 1 of `signoff sim signoff/caelis.toml dac --corner tt
--samples 2 --at vcm=1.1` gave no value at code +7 (netlist before the new gain resistors). Hints for the leg's nodes
at their typical levels (gate, follower, the resistor taps, the quarter mirror's diode and output) were added to
benches/enabled.spice. A hand rerun of the failing deck with them converged in 34 s and gave a range of 13.02 mV, the
value that the same sample gives on the current netlist. Every one of the 20 samples of the dac run at tt converged
with them.

The plain Newton iteration still fails from the hint, and ngspice always goes on to gmin stepping, so the enabled
decks also set `.option noopiter`, which starts there: 27 s for the same dac run, results equal to 1e-7 mV.

The larger DAC feed leg moved the mismatch draws again, and a sign-off run at that netlist
(`signoff run signoff/caelis.toml -j 4`) found three more runs without an operating point: dac at slow_cold, VCM
0.95 V, sample 7 and VCM = VDDA, sample 11, and gain at fast_hot, VCM 0.95 V, sample 18. Their logs show the wake
timer's rppd chain and stage2's Rz far outside their range during the homotopy. Hints for the chain's taps (at VSS
with EN high) and for Rz's inner node (at G) made the three converge, but CI's sign-off then found dac at slow_cold,
VCM = VDDA, sample 3 without an operating point. With the chain's hints alone all four converge in hand reruns, and
the three gave the figures of their neighbours (largest steps 0.924 mV and 0.995 mV, gain error −0.38 %), so the
Rz hint was dropped. The homotopy from scratch stays sensitive to every hint, and each new draw can find another
such sample.
