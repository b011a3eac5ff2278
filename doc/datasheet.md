# CAELIS datasheet

CAELIS is a high-side current-sense front end for one supply rail of an accelerator die, a hard macro on IHP SG13G2.
It turns the drop across an on-die shunt, 0 mV to 50 mV at a common mode from 0.95 V up to the analog supply, into a
ground-referenced 0 V to 0.6 V for a telemetry ADC, with a gain of 12. A bulk-driven PMOS input pair lets the
amplifier work with its inputs at the rail. The macro wakes from EN in under 2 µs, draws under 300 nA when off, and
carries a 5-bit sign-magnitude offset trim that is set once at test.

```
 core rail ─10 Ω─ RSP ─┬──────── R1 (5 kΩ) ────────────┬── N1
 (shunt)               │                                │
           ─10 Ω─ RSN ─┼──────────┐           ┌─────────┤ source
                       │        IN_R         IN_S       │
  IREF ──▶ bias ── TAIL, BP, BN, BD ──▶ amp ─── G ───▶ MS
                                 (bdpair, vgen, nload,  │ drain
  EN ──▶ wake ─END─▶ ctrl ──▶      trimdac, stage2)     ├── OUT ──▶ ADC, 2 pF
  TRIM[4:0] ───────▶                                    │
                                                     R2 (60 kΩ) ── VSS
```

## Pins

| Pin | Type | Range | Notes |
|---|---|---|---|
| VDDA | supply | 1.08 V to 1.32 V | analog supply |
| VSS | ground | 0 V | substrate |
| RSP | analog input | 0.95 V to VDDA | shunt, supply side; carries the sense current, up to 10 µA |
| RSN | analog input | RSP − 50 mV to RSP | shunt, load side; drives an amplifier well, no DC current |
| OUT | analog output | 0 V to 0.6 V | 60 kΩ to VSS on chip; drives the ADC's 2 pF |
| EN | digital input | 0 V or VDDA | high enables the macro |
| TRIM4 | digital input | 0 V or VDDA | trim sign, high for a negative code |
| TRIM3 to TRIM0 | digital input | 0 V or VDDA | trim magnitude, TRIM3 the most significant bit |
| IREF | current input | 1.00 µA at 25 °C, PTAT | sunk by the macro from a PTAT reference, opened while EN is low |

The SPICE port order of the top cell `caelis` is the order of this table (VDDA VSS RSP RSN OUT EN TRIM4 TRIM3 TRIM2
TRIM1 TRIM0 IREF).

## Operating conditions

| Condition | Range |
|---|---|
| VDDA | 1.08 V to 1.32 V |
| Temperature | 0 °C to 105 °C |
| Common mode (RSP) | 0.95 V to VDDA |
| Shunt voltage (RSP − RSN) | 0 mV to 50 mV |
| Shunt source impedance | 10 Ω a side |
| Load on OUT | 2 pF |
| IREF | 1.00 µA × T/298.15 K |

## Absolute maximum ratings

| Quantity | Minimum | Maximum | Basis |
|---|---|---|---|
| VDDA to VSS | −0.3 V | 1.6 V | the kit's bound for sg13_lv devices (1.6 V between any two terminals), not run |
| RSP, RSN to VSS | −0.3 V | VDDA + 0.3 V, and 1.6 V | p+ diffusions at RSP and RSN sit in wells tied to VDDA (sequencing run below) |
| RSP − RSN | −0.3 V | 0.3 V | swept at VCM 1.1 V with EN high: RSN draws 0.044 µA at most, no junction forward beyond the VDDA rule |
| EN, TRIM4 to TRIM0 | −0.3 V | VDDA + 0.3 V | gates of standard cells, not run |

Within these ratings but outside the operating conditions the macro is not damaged, but its output is not specified.
The figures of this section come from the sequencing deck of our own (`signoff sim signoff/caelis.toml sequence
--corner tt,slow_cold,fast_hot`, schematic, core extracted), which no row reads.

### Power sequencing

VDDA should be up before the shunt rail, or with it. While the rail is live and VDDA is low, RSP and RSN forward-bias
the p+ diffusions that they drive in VDDA's wells (the G off switch on N1, fed through R1, and the preset's hold and its transmission gate), and
the rail back-powers VDDA:

| Case, shunt rail at 1.1 V with 25 mV across the shunt | slow_cold | tt | fast_hot |
|---|---|---|---|
| VDDA held at 0 V: current from the rail into the macro (10 Ω a side) | 3.15 mA | 3.64 mA | 5.92 mA |
| VDDA held at 0 V: OUT | 0.01 mV | 0.76 mV | 58.1 mV |
| VDDA below which the rail current passes 100 nA | 0.78 V | 0.87 V | 1.03 V |
| VDDA floating (1 MΩ to VSS): VDDA pulled up to | 0.72 V | 0.80 V | 0.92 V |
| VDDA floating: current from the rail | 0.72 µA | 0.80 µA | 1.06 µA |
| VDDA at its corner level, EN low: rail level for 1 µA more than at VCM = VDDA | VDDA + 0.39 V | VDDA + 0.31 V | VDDA + 0.17 V |
| VDDA at its corner level, EN high: the same | VDDA + 0.45 V | VDDA + 0.38 V | VDDA + 0.25 V |

With VDDA held at 0 V the rail current is limited only by the source's resistance and is outside the absolute
maximum ratings, and no rating of the junctions at that current has been run. A system whose rail can be live while
VDDA is off must keep RSP and RSN within 0.3 V of VDDA by its sequencing, or limit the current with series resistors,
which add to the shunt source's 10 Ω and so to the gain error (−0.02 % for each ohm).

When VDDA drops to 0 V for 12 µs with the rail live and comes back over 10 µs with EN following it, OUT rises while
VDDA is low (to 0.32 V at slow_cold, 0.33 V at tt and 0.48 V at fast_hot) and is back within 3 mV of its settled
value by 0.17 µs after VDDA reaches its level. After the ramp no junction is forward
biased. An ADC must not take OUT as a reading while VDDA is below its range.

## Electrical characteristics

Every figure below comes from `signoff run signoff/caelis.toml -j 4` at commit 1cb8209, and the wake-up, junction and
output-at-25 mV rows from `signoff sim` runs of the wake and step benches on the same cells, as README.md lists them,
unless the row says otherwise. The "Typical" column is of the earlier sign-off at commit 61a3bad where no newer run
gave it. "Schematic, core
extracted" means the whole circuit from its schematic with the three drawn blocks (bdpair, nload, trimdac) replaced by
their Magic extraction; the logic, bias, wake, sense, stage2 and the DAC's reference and switches are schematic with
wire estimates. The corners are tt (1.2 V, 25 °C), slow_cold (ss, 1.08 V, 0 °C, passives wcs) and fast_hot (ff,
1.32 V, 105 °C, passives bcs), each at VCM = 0.95 V and VCM = VDDA. "Worst" is the figure nearest its limit.

| Parameter | Conditions | Limit | Typical (tt) | Worst | Where | Source |
|---|---|---|---|---|---|---|
| Gain error | slope from 10 mV to 50 mV against 12 V/V | ±1.5 % | −0.24 % | −0.36 % | fast_hot, VCM 0.95 V | schematic, core extracted |
| Output at 25 mV | tt, 10 Ω a side, 2 pF | 285 mV to 315 mV | 299.5 mV | 299.53 mV | tt, VCM 0.95 V | schematic, core extracted |
| Output at 50 mV | every corner, no clipping | 570 mV to 630 mV | 597.9 mV | 596.7 mV | slow_cold, VCM 0.95 V | schematic, core extracted |
| Input offset before trim | code 0, 30 samples | ±12 mV | | −3.87 mV | tt, VCM = VDDA, sample 27 | schematic, core extracted |
| Systematic offset | code 0, no mismatch | ±0.5 mV | 0.036 mV | −0.20 mV | slow_cold, VCM = VDDA | schematic, core extracted |
| Input offset after trim | code found at the trim condition and held, 20 samples | ±3 mV | | −0.76 mV | slow_cold, VCM = VDDA, sample 8 | schematic, core extracted |
| Trimmed output at 4 mV | Vout/12 − 4 mV, code held, 20 samples | ±3 mV | | −0.73 mV | slow_cold, VCM = VDDA, sample 8 | schematic, core extracted |
| Trim range, positive | code +15 against code 0, trim condition, 20 samples | 12 mV or more | | 12.49 mV | sample 18 | schematic, core extracted |
| Trim range, negative | code −15 against code 0, trim condition, 20 samples | 12 mV or more | | 12.84 mV | sample 18 | schematic, core extracted |
| Largest trim step | trim condition, 20 samples | 1.0 mV or less | | 0.978 mV | sample 13 | schematic, core extracted |
| Smallest trim step | every corner, 20 samples | 0 mV or more (monotonic) | | 0.749 mV | fast_hot, VCM 0.95 V, sample 19 | schematic, core extracted |
| Wake-up | EN to 1 % of final at 25 mV, codes 0 and ±15, 2 pF | 2 µs | 1.30 µs | 1.47 µs | slow_cold, VCM = VDDA | schematic, core extracted |
| Wake-up, hot slow | slow_cold at 105 °C | 2 µs | | 1.64 µs | VCM 0.95 V | schematic, core extracted |
| Wake-up, low input | 10 mV, code 0 | 2 µs | 1.48 µs | 1.61 µs | slow_cold, VCM = VDDA | schematic, core extracted |
| Sense-loop phase margin | 10 mV and 50 mV | 55° or more | 69.2° | 63.7° | fast_hot, VCM = VDDA, 50 mV | schematic, core extracted |
| Trim DAC loop phase margin | code +15 | 55° or more | 69.3° | 65.4° | fast_hot, VCM = VDDA | schematic, core extracted |
| Enabled supply current | VDDA and IREF pins, tt | 60 µA | 39.7 µA | 39.7 µA | tt, VCM 0.95 V | schematic, core extracted |
| Off current | VDDA, IREF, RSP and RSN, EN low, worst of codes 0, +15, −15 and −0, fast_hot | 300 nA | | 216.5 nA nominal, 225.9 nA over 20 samples at 25 mV and 50 mV | fast_hot, VCM = VDDA | schematic, core extracted |
| Junction forward bias, wake-up | every MOS source and drain against its well or the substrate | 0.3 V | 0.21 V | 0.216 V | slow_cold, VCM 0.95 V | schematic, core extracted |
| Junction forward bias, steps | shunt steps, live trim changes, EN falling | 0.3 V | 0.21 V | 0.213 V | slow_cold, VCM 0.95 V | schematic, core extracted |
| Model agreement | model against the circuit at 25 mV, code 0 | 3 mV | 0.0001 mV | 0.0005 mV | fast_hot, VCM = VDDA | model and schematic, core extracted |
| Model agreement over the range | 10, 25 and 50 mV, codes 0, ±15, +5, −10 and +7, unclipped points | 3 mV | 1.17 mV | 1.62 mV | fast_hot, VCM = VDDA | model and schematic, core extracted |
| Model gain error | model's gain from its block parameters against 12 V/V | ±1.5 % | −0.24 % | −0.36 % | fast_hot, VCM 0.95 V | model |

The trim condition is tt, VCM 1.1 V, VDDA 1.2 V and 25 °C. Over 200 samples at the trim condition (`make mc` at
commit 1cb8209, doc/monte-carlo.md) the largest trim step was 0.991 mV and the smallest positive range 12.39 mV, so
both have little margin in a large population. The gain error over 200 samples at fast_hot, VCM 0.95 V, has a mean
of −0.372 % and σ 0.135 %, and 200 parts trimmed at the trim condition read within ±0.97 mV at fast_hot, VCM = VDDA. The stretch rows of the specification are printed by the
same run: wake-up within 1 µs is missed (1.23 µs to 1.47 µs over the corners), and the offset after trim is within
±0.5 mV at the trim condition (worst −0.433 mV, sample 8).

The control logic's rows come from the same run: its testbench and reset test give 0 failures and 0 unknown outputs,
and the routed logic has 4.79 ns of setup slack and 0.16 ns of hold slack at the slow Liberty corner, 5.53 ns and
0.064 ns at the fast one (5 % derate), and no routing violation. The drawn blocks' own rows, from the runs of
signoff/bdpair.toml, nload.toml and trimdac.toml in the same `make test`: the pair's input capacitance at IN_S is
366 fF at most (limit 425 fF), the load's mirror pole 5.73 MHz at least (limit 5 MHz), the DAC's gate line 3.39 pF at
most (limit 3.7 pF), with DRC and LVS clean and no LU.b or wide-metal spacing violation in any of the three.

## Typical curves

The curves below come from the same sign-off run as the table, at the typical corner (tt, 1.2 V, 25 °C), on the
schematic with the drawn core extracted, unless the title says otherwise. They are drawn by tools/datasheet_plots.py
(`make datasheet`) from the run's own output.

![Transfer and gain error](datasheet-transfer.png)

The gain error against 12 × Vsense is largest at the bottom of the range, where the offset and the 10 Ω source
weigh most; the gain_error row takes the slope from 10 mV to 50 mV, which removes the offset.

![Wake-up](datasheet-wake.png)

EN rises at 1 µs. The second rise, after EN has been low for 100 ns, goes through the same sequence.

![Loop gain and phase](datasheet-loop.png)

The loop is opened at G by a voltage injection. The plot stops at 100 MHz, because above about 300 MHz the
voltage-injection reading rises back above 0 dB. A check of our own with Middlebrook's combined voltage and current
injection, at tt, VCM 0.95 V and 10 mV (a hand run of the stab deck, schematic with the core extracted, with the
earlier logic, 20 points a decade), read a loop gain of at most −1.2 dB above 10 MHz (at 200 MHz), falling to
−6.7 dB at 10 GHz, with the phase between −187° and −263° and no second crossing of 0 dB. The rise is therefore an
error of the single injection, not loop gain. This region was checked at that one point only, and the kit's models and the extraction,
which has no inductance, are not meant for it.

![Trim steps](datasheet-dac.png)

![Offset before and after trim](datasheet-offset.png)

### From the behavioural model

These two records are too long for the sign-off run and come from the behavioural model (doc/model.md), with its
parameters set by the model bench at tt and VCM 0.95 V (`make model-records`).

![Model transfer at every code](model-transfer.png)

![Model wake-up against input](model-wakeup.png)

The model describes the sense loop by its equations, with every parameter measured by a block deck, so its transfer
shows the clipping at the sense cell's ceiling for large codes at 50 mV. Its wake-up reads 5 % to 10 % longer than
the circuit's at every corner (row model_wakeup in the sign-off run at commit 1cb8209, model against the schematic
with the core extracted, +9.9 % at worst, fast_hot, VCM 0.95 V), and the circuit's own figures above are the ones to
use.

## Layout

The input pair, the mirror load and the trim DAC's unit array are drawn in Magic (layout/) and extracted into every
whole-circuit bench. The pictures are drawn from the GDS of `make layout` by tools/layout_png.py (`make pictures`).

| Block | Picture | Matching |
|---|---|---|
| bdpair | ![bdpair](layout-bdpair.png) | four 40u/1.6u units a side in ABBA wells, end dummies, substrate ring |
| nload | ![nload](layout-nload.png) | series stacks in common centroid |
| trimdac | ![trimdac](layout-trimdac.png) | unit array with reference and switched units interleaved, dummies on every edge |

Every whole-circuit figure in this datasheet was simulated with the extraction of these three blocks.

## Application notes

### IREF

IREF must be a PTAT current of 1.00 µA at 25 °C, sunk into the macro. The IREF input is opened while EN is low, so
the reference may stay on.

The tail current follows IREF, and with it the pair's transconductance. The DAC's reference current does not: five
sixths of it is the gate voltage of an NMOS across a resistor, so that the trim holds over temperature. The trim step
and range therefore fall as IREF rises. An IREF error that is the same at test and in use changes only the step,
because the code is found with the part's own IREF. An IREF that differs between test and use moves the held
correction by the same proportion as the step. The table is from a hand copy of the run deck of sample 1 of `signoff
sim signoff/caelis.toml dac --corner tt --samples 20 --at vcm=1.1` (tt, VCM 1.1 V, 25 mV), with the kit's typical
libraries in place of the mismatch ones and the fixture's PTAT source (bptat) scaled by 0.95 and 1.05 (schematic,
core extracted).

| IREF at 25 °C | Range, positive | Range, negative | Largest step | Smallest step |
|---|---|---|---|---|
| 0.95 µA | 13.23 mV | 13.53 mV | 0.903 mV | 0.881 mV |
| 1.00 µA | 12.95 mV | 13.25 mV | 0.884 mV | 0.863 mV |
| 1.05 µA | 12.70 mV | 12.99 mV | 0.867 mV | 0.846 mV |

A 5 % change of IREF moves the step and the range by about 2 % the other way. Over 20 samples at the trim condition (`signoff
sim signoff/caelis.toml dac --corner tt --samples 20 --at vcm=1.1`) the largest step was 0.954 mV and the smallest
positive range 12.45 mV. Scaled by the table, an IREF 5 % low would put that step near 0.97 mV, against its limit
of 1.0 mV (an estimate, not a run).

Without IREF the bias has no current, and OUT is not a reading. In the sequencing deck (25 mV, VCM 1.1 V, EN high
after VDDA's ramp) OUT settled at 25 mV at slow_cold, 278 mV to 324 mV at tt and 472 mV to 486 mV at fast_hot, with
the IREF pin open and with the reference's own supply at 0 V. These lie inside the output range, so telemetry can't
tell a missing reference from a load, and the system must check the reference by its own means.

### EN timing

EN high starts the bias, and during the precharge (PRE, from EN until the wake timer's END)
G, the second stage's input and the DAC's hold capacitor are held at their working levels. The precharge lasted
0.30 µs to 0.45 µs over the corners and crossings in hand runs of the whole macro at 25 mV (schematic, doc/ctrl_wake.md). The loop then settles;
the output is within 1 % of its final value 1.30 µs after EN at tt and 1.47 µs at worst at 25 mV (1.64 µs at
slow_cold and 105 °C, 1.61 µs at 10 mV; schematic, core extracted), as in the table above. EN low turns every branch
off at once. A low pulse of 10 ns or more refills the timer and the next rise gives a full precharge. A supply that
comes up with EN already high gives no precharge, and the loop then wakes without its presets.

PRE, the NOR of END and the logic's ENA_N, pulses briefly when EN falls, before the macro is off. The step bench prints the peak: 0.24 V at slow_cold,
0.37 V to 0.38 V at tt and 0.50 V to 0.52 V at fast_hot (same sign-off run, no row reads it). The junction rows cover
the whole turn-off.

### Trim flow and the fuse file

Every part is trimmed once at test, at 25 °C, VDDA 1.2 V, 1.1 V common mode and 5 mV across the shunt. The test
program binary-searches the code whose output is nearest 60 mV (five codes, then the two beside the one it lands
on) and fuses it on TRIM4 to TRIM0. tools/production_trim.py does this on the transistor netlist for each mismatch
sample, and `make trim` writes build/trim/fuses.csv with the columns part, code, TRIM4 to TRIM0, out_mv,
residual_mv, result and reason (doc/trim_bench.md). A part is rejected rather than fused when its input-referred
residual is more than 0.5 mV (half the largest allowed step), or its output is clipped or does not move with the
code. In `make test` at commit 61a3bad, all 20 parts were fused, with codes −5 to +3 and residuals within ±0.416 mV.

The DAC's current moves little with temperature, so the held correction does too. A part whose offset at the
trim condition is ±10 mV (code −11 or +11) kept 0.89 mV at most at any corner and either end of VCM, at fast_hot
and VCM 0.95 V (row offset_trimmed_extreme, `signoff sim signoff/caelis.toml trim --corner tt,slow_cold,fast_hot
--samples 0`, schematic, core extracted).

### Changing TRIM while enabled

TRIM may change while EN is high, because the DAC steers current and holds no state, but OUT then goes through the
loop's transient. In the events deck of our own (`signoff sim signoff/caelis.toml events --corner tt`, run by `make
datasheet` after the sign-off run; schematic, core extracted; 25 mV, VCM 1.1 V) a step from code 0 to +15 moves OUT
from 299.3 mV to 453.8 mV with a peak of 570.0 mV, an overshoot of 75 % of the step, and settles to 1 % in 0.60 µs.
The step back to code 0 settles in 0.59 µs without overshoot. A system that reads OUT while changing TRIM should
wait 1 µs. The fused code is normally static.

### A short low glitch on EN

A low pulse of 5 ns on EN restarts the wake-up: in the same run OUT falls from 299.3 mV to 109.8 mV and is back
within 1 % 0.79 µs after the pulse. A pulse this short refills the wake timer only in part, so the precharge that
follows is shorter than a full one, and the bias has had little time to fall.

![Live trim change and EN glitch](datasheet-events.png)

## Control logic

The control logic is combinational: ENA = EN, ENA_N = not EN, PRE = EN and not END, TP[k] = EN and not TRIM4 and
TRIM[k], TN[k] = EN and TRIM4 and TRIM[k], every output inactive while EN is low. It is written in SystemVerilog
(rtl/ctrl.sv), routed by the PDK's stock OpenROAD flow with the smallest drive of each cell, and the transistor
benches simulate the routed netlist (doc/ctrl.md).
