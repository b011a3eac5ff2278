# Trim DAC

The trim DAC sinks a whole number of unit currents from the first-stage mirror load. A positive code sinks from DS,
which raises OUT, and a negative code sinks from DR. The unit is I_BD divided by the number of reference units,
where I_BD is the PTAT current that the bias cell feeds into BD. The bias cell feeds about 0.29 µA at tt, a quarter
of a PMOS mirror finger's current, and the generator uses 15 reference units, so the unit is about 19 nA and one
code step is 0.855 mV at the trim condition (hand DC runs of the whole macro, tt, VCM 1.1 V, schematic). The
cell-alone runs below used 17 reference units and 0.25 µA, a unit of 14.7 nA.

The netlist cells/trimdac.spice is written by cells/trimdac.tcl. Sizes are changed in the script.

## Operation

Thirty identical units share one gate line. Fifteen of them form the reference and fifteen are switched to
DS or DR. I_BD flows through a level shift into the reference drains. A source follower from VDDA drives the gate
line, and its gate is BD, so the loop settles where the reference units together carry exactly I_BD. The 2 pF on
the gate line is charged by the follower and not by I_BD, and BD itself carries only five small gates.

The level shift is a copy of the follower, so the reference drains sit within 21 mV of the gate line, which is
close to where DS and DR sit. The hold capacitor on the reference node sets the loop bandwidth. A long NMOS in
triode, with its gate on BD, puts a zero in series with it.

The units are 30 µm long rather than 60 µm because the channel delays the current. After an ideal step on the gate,
a 0.4/60 µm unit took 0.75 µs to 0.85 µs to come within 2 % of its final current, and the 0.3/30 µm unit takes
0.21 µs to 0.23 µs. The same delay in the reference units limits the loop crossover to about 1 MHz.

The shorter unit matches to about 2 % instead of 1.2 %. We recover the step accuracy by decoding the three upper
bits to seven segments of two units each, with the switches themselves doing the decoding. Every step then adds
one unit, or adds a segment and drops the single least significant unit, so the worst step has a spread of
√3·σ rather than the √15·σ of eight units against seven.

| Group | Units | Sinks while the magnitude is | DS switch network (DR uses TN) |
|---|---|---|---|
| segment 1 | 2 | 2 or more | TP3, TP2 or TP1 |
| segment 2 | 2 | 4 or more | TP3 or TP2 |
| segment 3 | 2 | 6 or more | TP3, or TP2 and TP1 |
| segment 4 | 2 | 8 or more | TP3 |
| segment 5 | 2 | 10 or more | TP3, and TP2 or TP1 |
| segment 6 | 2 | 12 or more | TP3 and TP2 |
| segment 7 | 2 | 14 or more | TP3, TP2 and TP1 |
| bit 0 | 1 | odd | TP0 |

A unit that is not selected is not steered anywhere. Its drain falls to VSS and it carries no current. A dump path
to VDDA would give VDDA a leakage path into DS and DR while the macro is off, and the follower already keeps the
gate line independent of the code.

While the macro is off, BD is held at VSS. The follower then has VGS = 0 and is the only device between VDDA and
VSS, so the off current is its leakage.

## Sizes

| Device | Size (µm) | Reason |
|---|---|---|
| unit (30, plus 4 dummies) | 0.3/10, three in series | 2 % matching at 15 nA to 19 nA, 0.2 µs channel delay, saturated with DS at 0.2 V |
| level shift | 1.5/0.13, two in series | same as the follower, so the reference drains sit at the gate line |
| follower | 1.5/0.13, two in series | short channel for 1 nA of leakage at fast_hot, BD at most 0.85 V |
| follower load | 2/10 | about 20 units of current (0.26 µA to 0.36 µA), which sets the gate-line pole |
| hold capacitor | cap_cmim 15 × 15 (0.34 pF) | phase margin of 57° or more at every corner |
| zero | 0.4/10, gate on BD | 300 kΩ to 580 kΩ over corners in series with the hold capacitor |
| select | 0.15/0.13, two in series | two units at most, stacked to cut leakage from DS and DR into unused units |

The kit's lv NMOS draws gate current of about 5 nA per µm² at 1.32 V and 105 °C (0.45 nA per µm² at 1.2 V and
25 °C). No large gate is therefore tied high in this cell, and the zero takes its gate from BD.

## Bias interface

| Item | Value |
|---|---|
| I_BD | about 0.29 µA at 25 °C, PTAT (0.25 µA in the cell-alone runs) |
| BD while enabled | 0.69 V (tt), 0.85 V (slow_cold, VDDA 1.08 V), 0.47 V (fast_hot) |
| BD while off | held at VSS |
| capacitance on BD outside the cell | 25 fF assumed in the cell runs below |
| supply current from VDDA while enabled | 0.28 µA (tt), 0.36 µA (slow_cold), 0.26 µA (fast_hot) |

The mirror that feeds BD must stay in saturation with 0.23 V across it at slow_cold. I_BD must not be kicked during
PRE. Extra current into BD overcharges the hold capacitor. In our runs a kick of 0.25 µA to 0.5 µA for 0.2 µs to
0.3 µs lengthened the settling at fast_hot by 0.8 µs to 1.0 µs.

## Results of the cell alone

These figures come from hand runs on the schematic of the cell alone. I_BD is an ideal PTAT source and DS and DR
are ideal sources. The corners are tt (1.2 V, 25 °C), slow_cold (ss, res and cap wcs, 1.08 V, 0 °C) and fast_hot
(ff, res and cap bcs, 1.32 V, 105 °C). DS is held at 0.35 V, 0.5 V and 0.2 V at the three corners, near where the
load sets it.

| Figure (schematic, hand run) | tt | slow_cold | fast_hot |
|---|---|---|---|
| unit current, I_BD / 17 (nA) | 14.7 | 13.5 | 18.7 |
| code +15 current over 15 units, DS at 0.2 V / 0.35 V / 0.5 V | 0.992 / 1.009 / 1.024 | 0.983 / 1.001 / 1.015 | 1.017 / 1.038 / 1.051 |
| loop phase margin, code +15 (°) | 57.2 | 63.2 | 61.5 |
| loop crossover (MHz) | 0.93 | 1.00 | 0.72 |
| settling of the code +15 current to 2 % after I_BD steps on (µs) | 0.96 | 0.90 | 0.71 |
| the same with 40 fF on BD (µs) | 1.03 | 1.07 | 1.04 |
| the same after a 100 ns low pulse on the enable (µs) | 0.79 | 0.56 | 0.78 |

The settling runs start from BD held at VSS, step I_BD from zero with a 10 ns edge while TP3 to TP0 rise, and take
the last time the DS current is outside ±2 % of its value at 6 µs.

The tables in this section come from the cell alone with 17 reference units and I_BD of 0.25 µA. Steps in
units of the unit carry over to the design, whose unit is about 30 % larger.

Mismatch was run with the kit's mismatch sections (mos_tt_mismatch and the like, which include dl, dw and VT
mismatch) for seeds 1 to 20, one run per seed, with all 31 codes on the same draw. The unit spread is taken against
each sample's own mean unit. Steps are given in units of I_BD / 17 and converted at the nominal LSB of 0.86 mV
(CAELIS architecture, Budgets).

| Figure (schematic, hand run, 20 seeds) | tt | slow_cold | fast_hot |
|---|---|---|---|
| unit σ | 2.08 % | 2.33 % | 1.54 % |
| mean unit against I_BD / 17 | +0.9 % ± 0.8 % | +1.4 % ± 1.0 % | +2.1 % ± 0.9 % |
| largest step | 1.095 (0.94 mV) | 1.110 (0.95 mV) | 1.088 (0.94 mV) |
| smallest step | 0.922 (0.79 mV) | 0.914 (0.79 mV) | 0.942 (0.81 mV) |
| monotonic from -15 to +15 | every sample | every sample | every sample |
| code +15 | 14.92 to 15.33 | 14.96 to 15.44 | 15.04 to 15.55 |

The off current was taken from a 20 µs transient at fast_hot. The cell is enabled first, then I_BD stops, BD is
pulled to VSS and TP and TN fall, and the currents are averaged over the last 5 µs. VDDA draws 1.0 nA. With DS and
DR at 0 V, as the load leaves them, each gives 0.02 nA. If DS and DR were held at 0.2 V while off, each would give
1.6 nA through the select switches.

## Results in the whole circuit

One hand run per corner used the schematic of the whole macro with an earlier version of the other cells, 17
reference units, the bias feed to
BD scaled to 0.25 µA, VCM at 1.1 V and 25 mV across the shunt. EN rose at 1 µs from the off state, and the wake
time is the last exit of OUT from ±1 % of its value at 8 µs.

| Figure (schematic, whole macro, hand run) | tt | slow_cold | fast_hot |
|---|---|---|---|
| input-referred step, code 0 to +15 over 15 (mV) | 0.85 | 0.77 | 1.03 |
| input-referred step, code 0 to -15 over 15 (mV) | 0.87 | 0.79 | 1.06 |
| wake time at code 0 / +15 / -15 (µs) | 0.96 / 1.09 / 1.28 | 1.09 / 1.49 / 1.68 | 0.91 / 1.12 / 1.29 |

The step follows absolute temperature, as the bias is PTAT.

## Open points

- The unit σ of 2.1 % is above the 1.5 % that a binary array would need (CAELIS architecture, Blocks). The
  segmented decoding keeps the largest step at 0.95 mV in these samples, which is inside the specification's
  1.0 mV only while the step at the trim condition stays near 0.86 mV.
- The cell alone settles in 0.7 µs to 1.1 µs after I_BD starts. The floor is the channel delay of the units and of
  the reference inside the loop.
- The sign-off runs (dac and trim benches) run the cell with mismatch inside the whole circuit; README.md gives
  their figures.
- Each net inside the switch networks carries a 2 fF wire estimate. Without it, a select gate falling at turn-off
  pulled the node between two off switches 0.33 V below VSS (hand run of the wake deck, tt, code −15).
- The layout is not drawn. The 34 unit positions (15 reference, 15 output, 4 dummies) suit a common-centroid
  array with the dummies at the ends, and with the two units of each segment placed symmetrically about its
  centre. Edge dummies added in the layout must be added to the netlist as well.
