# Gain error spread from a one-unit R1

The gain_error row held at every corner without mismatch (−0.56 % at worst, fast_hot and VCM 0.95 V), but it drew
no samples. A run of the gain bench with 30 samples at fast_hot and VCM 0.95 V gave −1.32 % to +0.39 % (σ 0.425 %),
so the mean less three sigma reached about −1.8 % against the specification's ±1.5 %.

## Cause

R1 was a single 1u × 19.2u rppd unit (5 kΩ) and R2 twelve of them. The kit's rppd mismatch scales with 1/√area,
so R1 alone set σ(R2/R1): 0.45 % over 300 seeds of a deck of the two resistors with the kit's mismatch sections
(doc/sense.md, section Matching). The systematic −0.4 % to −0.56 % then pushed the low tail past −1.5 %.

## Fix

- R1 and R2 are built from one larger unit (1.5u × 28.8u, 43 µm²): R1 is a quad of four units, two parallel pairs
  in series, and R2 twelve such quads, 52 units in one row with R1 in common centroid among R2 and end dummies.
  σ(R2/R1) is 0.13 % over 300 seeds of benches/sense_match.sp.
- R2 carries 120 Ω more, for the 10 Ω source on RSP that carries R1's current. The systematic gain error is then
  −0.14 % to −0.36 % over the three corners and both ends of the common mode, against −0.33 % to −0.56 % before
  (`signoff sim signoff/caelis.toml gain --corner tt,slow_cold,fast_hot -j 2`, schematic with the drawn core
  extracted).
- The row gain_error_3sigma runs 20 samples at every corner. With
  `signoff sim signoff/caelis.toml gain --corner CORNER --samples 20 -j 2` it gives σ 0.118 % and a mean less three
  sigma of −0.70 % at worst (fast_hot, VCM 0.95 V), and the single samples span −0.60 % to +0.20 %.

The remaining systematic part is the loop's finite gain, −0.15 % to −0.34 % (doc/sense.md, section Gain error),
which keeps fast_hot at VCM 0.95 V at −0.36 %, outside ±0.3 %. No change of the resistors removes it.
