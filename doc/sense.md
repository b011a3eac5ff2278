# Sense cell

The sense cell holds MS and the two gain resistors. The loop forces N1 to RSN, so the shunt voltage lies across R1,
and MS carries R1's current into R2. The gain is R2/R1, and both resistors are built from one rppd unit of
1.5 µm × 28.8 µm (43 µm², 5.0 kΩ at tt):

| Element | Build | Value at tt |
|---|---|---|
| MS | sg13_lv PMOS 20u/1u, two fingers, well on N1 | VSG 0.25 V at 2 µA in fast_hot |
| R1 | one quad (two parallel pairs of units in series) | 5.0 kΩ |
| R2 | twelve quads in series and a 120 Ω piece (rppd 2u/0.66u) at the VSS end | 60.1 kΩ |
| Dummies | one unit at each end of the row | |

R2 is 12 × (R1 + 10 Ω), because the 10 Ω source impedance that the specification gives on RSP carries R1's
current. The piece is 0.2 % of R2, so its own mismatch and its different head-to-body share move the gain by less
than 0.01 %.

## Matching

The kit's rppd mismatch scales with 1/√area, so R1, being the smaller resistor, sets σ(R2/R1). We checked the
ratio with benches/sense_match.sp, a deck of the sense cell alone with MS held off and the kit's mismatch sections
switched on as in signoff's sample headers, run once a seed for seeds 1 to 300 from build/match/, whose .spiceinit
is signoff's with the project's root on the sourcepath:

    for s in $(seq 1 300); do sed "s/^\.option seed=1\$/.option seed=$s/" benches/sense_match.sp > build/match/run.sp
        (cd build/match && ngspice -b run.sp) | awk '/^ratio/ {print $3}'; done

This cell gives R2/R1 = 12.025 on average (12 × (1 + 120 Ω/60 kΩ)) with σ 0.13 %, from 11.978 to 12.072 over
the 300 seeds. Before it we compared arrays with a deck of the resistors alone (R1 and twelve copies of it in
series as R2, the same header, seeds 1 to 300), which is not kept:

| Array | σ(R2/R1), 300 seeds |
|---|---|
| R1 one 1u × 19.2u unit, R2 twelve (the earlier cell) | 0.45 % |
| quads of 1u × 19.2u units | 0.22 % |
| quads of 1.5u × 28.8u units (this cell) | 0.14 % |
| quads of 2u × 38.4u units | 0.10 % |

We took the 1.5 µm unit because the 1 µm unit misses 0.2 %, and the 2 µm unit nearly doubles the area (about
4000 µm² against 2250 µm² of resistor) for little more gain accuracy.

## Placement

The layout is not drawn yet, so the netlist's comment gives the placement that the figures above assume:
- One row of 54 identical units at one pitch and orientation, a dummy at each end.
- R1's four units at positions 7, 18, 35 and 46 of the 52 active units, so R1 shares the centroid and the second
  moment of the row, and linear and quadratic gradients cancel in R2/R1. R2's units fill the other positions.
- RSP reaches R1 on its own wire from the pin, and IN_S is taken at R1's end of N1, not at MS. Each ohm of metal in
  series with R1 costs 0.02 % of gain, so R1's straps stay at 2 Ω or less.
- R2's bottom end and the piece return to the VSS pin on their own wire.

## Gain error

The gain bench prints the gain error and its terms. With vin the bench's shunt voltage and every difference taken
between the 50 mV and 10 mV ends of the sweep, the slope is 12 × (1 + source + loop) × (1 + ratio):

| Term | Figure | What it holds |
|---|---|---|
| source | source_error_pct | −Δ(drop across the 10 Ω on RSP)/Δvin |
| loop | loop_error_pct | −Δ(N1 − shunt_n)/Δvin, where N1 misses RSN by the loop's finite gain |
| ratio | ratio_error_pct | ΔOUT/(12 × Δ(voltage across R1)) − 1, which holds R2/R1 and any current lost at N1 |

Each figure below comes from `signoff sim signoff/caelis.toml gain --corner tt,slow_cold,fast_hot -j 2` on the
schematic with the drawn core extracted. "Before" is the quad array with R2 = 12 × R1, whose gain error equals the
earlier one-unit cell's within 0.0003 % at tt (−0.4390 % against −0.4388 %); "after" is this cell.

| Corner | VCM | Gain error, before | Gain error, after | source | loop | ratio, after |
|---|---|---|---|---|---|---|
| tt | 0.95 V | −0.439 % | −0.239 % | −0.199 % | −0.239 % | +0.200 % |
| tt | VDDA | −0.388 % | −0.188 % | −0.199 % | −0.188 % | +0.200 % |
| slow_cold | 0.95 V | −0.395 % | −0.199 % | −0.182 % | −0.213 % | +0.197 % |
| slow_cold | VDDA | −0.335 % | −0.138 % | −0.182 % | −0.152 % | +0.197 % |
| fast_hot | 0.95 V | −0.560 % | −0.360 % | −0.218 % | −0.344 % | +0.203 % |
| fast_hot | VDDA | −0.482 % | −0.282 % | −0.218 % | −0.265 % | +0.202 % |

The terms, one by one:
- The 10 Ω source on RSP takes −10 Ω/R1, from −0.18 % (slow_cold, R1 largest) to −0.22 % (fast_hot). The
  120 Ω piece puts back a fixed +0.20 %, so the two leave ±0.02 % between them.
- The loop takes −0.15 % to −0.34 %. Over the sweep G moves by 145 mV at fast_hot and VCM 0.95 V (hand rerun of
  that run's deck, printing G), while N1 − RSN moves by 138 µV: the amplifier's gain over the sweep is about
  1050 (60 dB). Of the 145 mV, 40 mV is N1 following RSN and the rest is the rise of MS's VSG from 2 µA to
  10 µA. That rise includes MS's output conductance, because OUT rises by 0.48 V and takes as much VSD from MS.
  The loop gain at 100 Hz reads 42.8 dB at 10 mV and 49.0 dB at 50 mV there (stab bench), lowest at the hot
  corner.
- The ratio term was −0.0003 % to +0.0014 % before the piece, so R2/R1 of identical units and any current lost
  at N1 (the IN_S wells, MS's well junction) stay below 0.002 % together. After it the term is the piece's +0.20 %.
- The wire estimates are capacitors only, and the 2 pF on OUT draws no DC current, so neither enters the slope.
  The current through the 10 Ω on RSN is only the IN_R wells' leakage, and its share is inside the loop figure.

The total stays within ±0.3 % at every corner and both ends of the common mode, except at fast_hot and VCM 0.95 V
(−0.36 %), where the loop term alone is −0.34 %. A sizing of R2 cannot remove the loop term without tuning the
ratio to one corner, because that term moves by 0.2 % over the corners. Only more loop gain would, from stage2's
load or the first stage.

## Mismatch

The row gain_error_3sigma runs the gain bench with 20 fixed-seed samples at every corner and both ends of the
common mode, and judges the mean less and plus three sigma against the specification's ±1.5 %. From
`signoff sim signoff/caelis.toml gain --corner CORNER --samples 20 -j 2` for each corner (schematic with the drawn
core extracted):

| Corner | VCM | Mean | σ | Mean − 3σ | Mean + 3σ |
|---|---|---|---|---|---|
| tt | 0.95 V | −0.227 % | 0.118 % | −0.581 % | +0.128 % |
| tt | VDDA | −0.175 % | 0.117 % | −0.527 % | +0.177 % |
| slow_cold | 0.95 V | −0.185 % | 0.118 % | −0.540 % | +0.171 % |
| slow_cold | VDDA | −0.125 % | 0.118 % | −0.479 % | +0.229 % |
| fast_hot | 0.95 V | −0.348 % | 0.118 % | −0.703 % | +0.006 % |
| fast_hot | VDDA | −0.271 % | 0.117 % | −0.623 % | +0.081 % |

The single samples span −0.60 % to +0.20 % over all six. `make mc` keeps a record of 200 samples at fast_hot and
VCM 0.95 V in doc/monte-carlo.md.
