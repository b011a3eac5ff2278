# Trim DAC

The trim DAC sinks a whole number of unit currents from the first-stage mirror load. A positive code sinks from DS,
which raises OUT, and a negative code sinks from DR. The unit is the current that the bias cell feeds into BD (about
0.29 µA at 25 °C, mostly flat over temperature) divided by the fifteen reference units, near 19 nA, and one code step is about 0.86 mV at
the trim condition.

The DAC is four cells:

| Cell | Drawn | Contents |
|---|---|---|
| trimdac | yes (layout/trimdac.tcl) | the unit array: 15 reference units on REF, segments SEG1 to SEG7 of two units, the LSB unit, 14 dummy units |
| trimswitch | no | the select networks that steer segments and the LSB unit to DS or DR |
| dacref | no | level shift, hold capacitor and zero of the reference loop, and its preset |
| dacdrive | no | the source follower that drives the gate line from BD |

cells/trimdac.tcl writes the netlists of trimdac and trimswitch. Sizes are changed in the script.

## Operation

BD is fed with I_BD. The current flows through the level shift into REF and into the fifteen reference units, whose
gates are the gate line. dacdrive's follower drives the gate line from BD, so the loop settles where the reference
units together sink exactly I_BD. The hold capacitor (0.34 pF) sits on REF behind a triode NMOS whose gate is BD.
It is the loop's dominant pole, and the triode device puts a zero in series with it.

The follower runs at about 2.3 µA, eight times I_BD, so the gate line's pole (about 3 pF) lies well above the loop's
crossover. The level shift is four times wider than the follower for its current, which holds REF about 15 mV above
the gate line. At fast_hot the gate line sits near 0.18 V, and a REF below the gate left the reference units out of
saturation (doc/failures/dac-loop-gain.md).

## Start-up

Left to itself the loop would start by charging the hold capacitor from I_BD, about 0.85 V/µs, and the small-signal
settling behind it is slower still. During PRE a replica diode (2.6/2 µm NMOS) fed from one BP finger (about 1 µA)
is switched onto the hold capacitor and onto REF. Its size puts it at the level the loop settles REF at, within
about 10 mV at every corner, so the loop only trims a small error once PRE ends. The two switches are 0.5/0.13 µm:
a larger switch dumps enough charge on REF at the end of PRE to upset the loop, and the preset needs REF itself,
because the hold capacitor reaches REF only through the zero's resistance (doc/failures/dac-start.md).

## Switch networks

The three upper bits are decoded into seven segments of two units inside the switch networks. Every step adds one
unit or adds a segment and drops the single LSB unit, so the worst step has a spread of √3·σ of a unit rather than
the √15·σ of eight units against seven.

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

A unit that is not selected is steered nowhere: its drain falls to VSS and it carries no current. Each net inside a
network carries a 2 fF wire estimate, because a select gate falling at turn-off otherwise pulls the node between
two off switches below VSS.

## Sizes

| Device | Size (µm) | Reason |
|---|---|---|
| unit | 0.6/10, three in series | 1.6 % σ at 19 nA (below) |
| level shift | 6/0.13, two in series | REF about 15 mV above the gate line |
| follower | 12/0.13, two in series | gate-line pole above 4 MHz; stacked against leakage while BD is held low |
| follower load | 7.4/2, diode on the gate line | about 2.3 µA |
| hold capacitor | cap_cmim 15 × 15 (0.34 pF) | dominant pole |
| zero | 1/10, gate on BD | zero of the reference loop |
| preset replica | 2.6/2, fed from one BP finger | REF's settled level within about 10 mV |
| preset switches | 0.5/0.13 | little charge at the end of PRE |
| select | 0.15/0.13, two in series | leakage from DS and DR into unused units |

The unit size was chosen from a hand mismatch run at tt with the kit's mismatch models: 40 units at a common gate
and drain, five seeds, σ of each unit's current against the mean. The 0.3/30 µm unit of the first cut gave 1.92 %,
0.4/40 µm gave 1.68 % and 0.6/30 µm gave 1.61 %, the last with the same channel delay as the first.

## Bias interface

| Item | Value |
|---|---|
| I_BD | about 0.29 µA at 25 °C, 0.95 of that at slow_cold and 1.09 at fast_hot |
| BD while off | held at VSS by the bias cell |
| preset feed | one BP finger, only during PRE |
| supply current from VDDA while enabled | about 2.6 µA (follower and its load), plus 1 µA during PRE |

The sign-off runs (dac, trim, dacstab and wake benches) run the four cells inside the whole circuit with the array
extracted; README.md gives their figures, and doc/monte-carlo.md the 200-sample run.
