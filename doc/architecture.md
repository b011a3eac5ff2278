# CAELIS design

CAELIS senses the current of one accelerator core rail on the high side. A PMOS sense transistor MS forces the
shunt voltage across R1 (5 kΩ) and carries that current into R2 (60 kΩ) to ground, so OUT is 12 × (RSP − RSN):
0 V to 0.6 V for 0 mV to 50 mV. A two-stage amplifier with a bulk-driven PMOS input pair holds the source of MS
(N1) at RSN. The pair takes its inputs on its wells, so the common mode (VCM, the voltage on RSP) may sit anywhere
from 0.95 V up to VDDA. The macro is built on IHP SG13G2 from sg13_lv MOS, rppd, cap_cmim and kit standard cells.

```
 core rail ─10 Ω─ RSP ─┬──────── R1 (1 quad) ──────────┬── N1
 (shunt)               │                                │
           ─10 Ω─ RSN ─┼──────────┐           ┌─────────┤ source
                       │        IN_R         IN_S       │
  IREF ──▶ bias ── TAIL, BP, BN, BD ──▶ amp ─── G ───▶ MS
                                 (bdpair, vgen, nload,  │ drain
  EN ──▶ wake ─END─▶ ctrl ──▶      trimdac, stage2)     ├── OUT ──▶ ADC, 2 pF
  TRIM[4:0] ───────▶  (ENA, ENA_N, PRE, TP[3:0], TN[3:0])│
                                                     R2 (12 quads) ── VSS
```

The loop forces N1 to RSN, so the current in R1 is the shunt voltage over R1. R2 and the 2 pF load lie outside the
loop and form the output pole (about 125 ns). The gain is a ratio of identical rppd units, with 120 Ω added to R2 for the 10 Ω source on RSP.

## Pins

| Pin | Type | Range | Notes |
|---|---|---|---|
| VDDA | supply | 1.08 V to 1.32 V | analog supply |
| VSS | ground | 0 V | substrate |
| RSP | analog input | 0.95 V to VDDA | shunt supply side, carries the sense current (up to 10 µA) |
| RSN | analog input | RSP − 50 mV to RSP | shunt load side, drives an amplifier well |
| OUT | analog output | 0 V to 0.6 V | R2 to VSS on chip, 2 pF load |
| EN | digital input | 0 V or VDDA | low is off |
| TRIM4 to TRIM0 | digital input | sign and magnitude | code c = (−1)^TRIM4 × TRIM[3:0], positive c raises OUT |
| IREF | current input | 1.00 µA at 25 °C, PTAT | sunk by the macro, opened while EN is low |

The SPICE port order of the top cell `caelis` is the order of this table.

## Blocks

Each leaf block is one subcircuit in cells/. The parent `amp` joins bdpair, vgen, nload, the four cells of the trim
DAC (trimdac, trimswitch, dacref, dacdrive) and stage2, and the top `caelis` joins amp, sense, bias, wake and ctrl.
The input pair, the mirror load and the DAC's unit array are drawn in Magic (layout/), and every whole-circuit bench
simulates their extraction.

| Cell | Ports | Function and sizes |
|---|---|---|
| bdpair | TAIL VG IN_S IN_R DS DR VSS | Bulk-driven PMOS pair, inputs on the wells, gates at VG. Each side is four 40u/1.6u units (256 µm², W/L 100) in two n-wells, placed ABBA. At its 4 µA to 5 µA a side (4.8 µA at tt) it runs in weak inversion (gm/ID near 28) with a bulk transconductance of about 22 µS a side. VSS is the substrate ring of the layout and has no device in the schematic. |
| vgen | VSS TAIL VG BN ENA ENA_N | Gate bias: VG = TAIL − VSG of a replica, one pair unit with its well on its source, sunk at 2 µA (twice a unit's share). The pair's wells then sit about 0.15 V above TAIL at every VCM. VG is held at VSS while off. |
| nload | DS DR VSS | NMOS mirror load, each side two 6u/6u devices in series (W/L 0.5, 72 µm²). Its VGS is 0.40 V at tt and 0.44 V at slow_cold, which leaves the pair 0.3 V of VSD at VCM = 0.95 V. The diode is on DS and the first-stage output is DR. |
| trimdac | VSS GATE REF SEG1..SEG7 LSB | The DAC's unit array (drawn). Thirty units of three 0.6/10 µm NMOS in series (1.6 % σ) share the gate line GATE: fifteen reference units drain into REF, seven segments of two units into SEG1 to SEG7 and one unit into LSB, with fourteen dummy units round the array. |
| trimswitch | VSS DS DR SEG1..SEG7 LSB TP3..TP0 TN3..TN0 | The select networks. The three upper bits are decoded into the seven segments inside the networks, so each step adds one unit or swaps a segment for the LSB unit. A set bit sinks from DS (TP, raising OUT) or from DR (TN). |
| dacref | VDDA VSS BD BP PRE REF | The reference loop. The current fed into BD flows through a level shift into REF, and the loop (through dacdrive) settles where the reference units sink exactly that current, so the unit is one fifteenth of it, near 19 nA at 25 °C (an LSB of 0.86 mV). A 0.34 pF hold capacitor behind a triode NMOS is the loop's dominant pole and zero. During PRE a replica diode fed from one BP finger presets the hold capacitor and REF to the level that the loop will settle at. |
| dacdrive | VDDA VSS BD GATE | Source follower from VDDA at about 2.3 µA that drives the gate line (about 3 pF) from BD. |
| stage2 | VDDA VSS RSN N1 X G BP BN ENA ENA_N PRE | NMOS common source (8u/4u) at 16 µA with a 160u/1u PMOS load from BP. The common source has four times the load side's W/L at four times its current, so X sits at the load's VGS and the first stage has no systematic offset. Cc 0.5 pF (cap_cmim) in series with Rz 10 kΩ (rppd). The stage drives G only while RUN = ENA and not PRE, made locally: a short-channel switch on RUN sits under the common source and another in the load's drain, so neither long device is a leakage path while off. During PRE, G is joined through a transmission gate to a diode-connected one-finger replica of MS fed from RSN at 2.5 µA (MS at 5 µA), and X to a copy of one load side at 4 µA. A follower from VDDA with its gate on BN holds X near 0 V at the start of PRE, before the X preset is fed. While off, G is held at N1 and X at VSS. |
| sense | RSP N1 G OUT VSS | MS is 20u/1u (W/L 20, moderate inversion, VSG 0.25 V at 2 µA in fast_hot), well on its source. R1 is one quad (two parallel pairs in series) and R2 twelve quads and a 120 Ω piece, from one 1.5u × 28.8u rppd unit (5.0 kΩ), in one row with R1 in common centroid and end dummies (doc/sense.md). |
| bias | VDDA VSS IREF TAIL BP BN BD ENA ENA_N | IREF flows through a switch into an NMOS diode (BN, 1 µA). Mirrors from identical units feed a PMOS diode (BP, 2 µA nominal, 2.36 µA at tt because the sink sees more VDS than the diode), the 10 µA tail (8 µA for the pair, 2 µA for vgen's replica), and the DAC's feed into BD, about 0.29 µA at tt: a quarter of VGS/R from a long NMOS (2u/8u) biased by a PTAT unit of four times the area across about 400 kΩ of rppd, plus about 45 nA of plain PTAT current. While off, BN and BD are held at VSS and BP is pulled to VDDA by a weak device. |
| wake | VDDA VSS EN END | One-shot delay. A cap_cmim (1.6 pF) is held at VDDA while EN is low and runs down through 306 kΩ of rppd once EN rises; END is the NOR of EN inverted and the ramp. t_pre is 0.31 µs to 0.45 µs over the corners and crossings. END falls at once with EN, and a low pulse of 10 ns or more refills the capacitor, so PRE fires again in full; a shorter pulse gives a shorter precharge, while the bias has had no time to fall either. No static current in either state. |
| ctrl | VDDA VSS EN END TRIM4..TRIM0 ENA ENA_N PRE TP3..TP0 TN3..TN0 | ENA = EN, ENA_N = not EN, PRE = EN and not END, TP[k] = EN and not TRIM4 and TRIM[k], TN[k] = EN and TRIM4 and TRIM[k]. Written in SystemVerilog (rtl/ctrl.sv) and taken through the PDK's stock OpenROAD flow; the SPICE cell is generated from the routed netlist (15 kit cells, doc/ctrl.md). |

## Budgets

Headroom is worst at slow_cold (ss, 1.08 V, 0 °C) with VCM at VDDA for the tail and at 0.95 V for the pair.
- vgen keeps TAIL 0.12 V to 0.18 V below the wells, so the tail has at least 0.156 V of VSD (slow_cold, VCM =
  VDDA) and the pair at least 0.316 V (fast_hot, VCM = 0.95 V), over the gain bench's sweep at every corner in the
  sign-off run, which prints these figures (tail_vsd_min_v, pair_vsd_min_v, well_reverse_min_v).
- MS has 0.3 V of VSD at 50 mV and VCM = 0.95 V.
- G swings from about 0.4 V to within 0.19 V of VDDA. MS needs VSG of 0.146 V at 0.2 µA at fast_hot with VCM at
  VDDA, so there the output is linear only above about 2.6 mV; elsewhere hand DC runs without mismatch stay linear
  down to 1 mV. The offset_4mv row holds the trimmed output at 4 mV at every corner.

No source or drain junction may be forward-biased by more than 0.3 V at any time, PMOS against its well and NMOS
against the substrate. The pair's wells are on N1 and
RSN, MS and the G preset replica have their wells on their sources, and every other PMOS has its well on VDDA. VG
is held low while off, so at EN the pair conducts before TAIL rises and TAIL approaches the wells from below. G is
held at N1, not at VDDA, while off, and the replica's diode node is joined to G only during PRE, so the replica's
drain never rises more than the shunt voltage above its well. BP is pulled up slowly at turn-off, because a fast edge couples through the mirror
gates into the nodes behind the enable switches. The nets inside the DAC's stacked select switches carry wire
estimates, because a falling select gate otherwise pulls them below VSS.

The enabled supply current (VDDA and IREF pins) is 37.9 µA at tt against 60 µA. The off current (VDDA, IREF,
RSP and RSN together) is held to 300 nA at fast_hot, at every kind of fused code, because the logic's leakage
depends on the trim pins. It is 212.6 nA at code +15 with VCM = VDDA, at 25 mV and at 50 mV, and 223.7 nA at worst
over 20 mismatch samples (row iq_off_mismatch). The budget by device is in doc/off-current.md. The logic takes
129 nA of it, about 9 nA for every kit cell whose output stage is off, and is the largest share. Every path from
VDDA to VSS is cut by a short-channel switch at VGS = 0 or by a stack, because the long lv NMOS leaks 20 nA/µm to
70 nA/µm at VGS = 0 there. Switches that hold a full VDDA across them while off (the IREF switch, the BP sink's
switch, the replica sink's switch) are stacks of two, and the PMOS switches in the tail, the X preset feed and
stage2's RUN inverter are twice the shortest length. The logic uses the smallest drive of each kit cell for the same
reason (doc/failures/off-current-trim-state.md). G is held at N1 while off, so MS sits at VSG = 0 and takes 6.8 nA
whatever the shunt voltage, where G on RSN gave it 20.5 nA at 50 mV. The X clamp's drain is cut by a
short-channel switch on ENA, since the clamp alone would leak about 25 nA.

The gain error is −0.14 % to −0.36 % over the corners without mismatch, almost all of it the loop's finite gain
(loop gain 41.6 dB to 52.5 dB at 100 Hz at tt and fast_hot, stab bench). R2 is sized for R1 plus the 10 Ω source on RSP. σ(R2/R1) is 0.13 %, and the
row gain_error_3sigma holds the mean less and plus three sigma of 20 samples at every corner. doc/sense.md gives
each term with its run.

The offset before trim is held within ±12 mV for every sample. Mismatch reaches the wells through gm/gmb (about
5), so the pair at 256 µm² a side contributes about 1.1 mV and the load at 72 µm² a side about 1.2 mV (σ). The
offset is read at 15 mV and 35 mV, where the loop is alive for offsets down to −15 mV, as Vout(15 mV)/G − 15 mV
with G the slope between the two points.

The offset after trim must stay within ±3 mV at every corner with the typical code held. The tail is PTAT and the
pair runs in weak inversion, so the pair's bulk gm is nearly flat over temperature, and the input-referred LSB follows
the DAC current. A PTAT DAC feed made the held correction grow by 20 % at fast_hot while a mismatch offset stays
about flat, which a part fused near code ±12 cannot afford. The specification's trim range (±12 mV) and trimmed limit
(±3 mV at every corner) together ask for a correction that holds within about 10 %.
We therefore feed the DAC mostly from a current that is flat over temperature, and keep IREF as its only reference:
the VGS of a long NMOS, biased by one PTAT unit near its zero-temperature point, across rppd. It moves within a few
percent over the corners, and the rppd corner partly cancels the MOS corner (ss with wcs, ff with bcs). A sixth of
the feed stays PTAT, because an offset in series with the input (the row offset_trimmed_extreme) does not shrink at
fast_hot as a mismatch offset does, and the sixth splits the difference. Shaping the feed was preferred to a
reshaped tail, because the tail also sets the pair's bandwidth and headroom, and to a change in the drawn array,
which has its own sign-off. The figures are in doc/trim-temperature.md.

The DAC's LSB is about 0.86 mV at the trim condition (typical, VCM 1.1 V, VDDA 1.2 V, 25 °C), so ±15 codes reach
about ±12.9 mV. The largest step must stay below 1.0 mV and no step may be negative from −15 to +15. The unit of
0.6/30 µm matches to about 1.6 % (σ), so with the segmented decoding a step has a spread of √3·σ about the LSB. The
reference loop crosses over near 1 MHz with 55° or more of margin at every corner (row dac_phase_margin). REF sits
about 15 mV above the gate line, so the reference units stay saturated at fast_hot, where the gate line is lowest.

The phase margin must be 55° or more. The loop crosses over between 1.1 MHz (10 mV) and 3 MHz (50 mV). The mirror
pole, stage2's gate capacitance and the N1 well capacitance all lie inside the simulated loop of the stab bench.
Magic's extraction of bdpair carries the wiring but not the junction of the pair's wells to the substrate, so the
amplifier cell adds the kit's n-well diode (ddnwpsub) for each drawn well, 23.58 µm × 12.98 µm and about 43 fF at 1 V
of reverse bias, two on IN_S and two on IN_R. Every whole-circuit bench carries them until the extraction does.

Wake-up must take 2 µs or less with the extracted core, and the schematic is held to 1.6 µs at every corner and at
the crossings to leave room for it. The bias is up 0.2 µs to 0.35 µs after EN. PRE then holds G at the MS replica's
level, X at the load's VGS, and the DAC's hold capacitor and REF at the level their loop settles at, until END
(0.31 µs to 0.45 µs). The sense loop and the output pole (120 ns) settle after that. The DAC no longer slews its
hold capacitor from the 0.29 µA fed into BD, so codes ±15 settle with code 0.

The G preset is a fixed current (2.5 µA, PTAT) and can be right at one input level only. Wake-up is therefore held
over the input range, not only at the 25 mV of the wakeup row: codes ±15 at 25 mV move the loop's operating point
as 9 mV and 41 mV of input would, and a row of our own holds code 0 at 10 mV, where the loop is slowest. Presets of
1 µA, 1.5 µA and 2.5 µA gave the same worst case within 0.1 µs once the DAC and the stage2 switching were fixed.

## Sequencing

- EN rising turns on ENA (bias, tail, vgen, stage2 and the IREF switch) and starts PRE. During PRE, G is held at
  the MS replica's level, X at the load's VGS and the DAC's hold capacitor at its loop's level, and stage2 does not
  drive G. PRE ends at END.
- EN falling turns everything off at once and refills the wake capacitor. A low pulse of 10 ns or more gives a
  full PRE on the next rising edge, a shorter one a shorter PRE, and one of about 2 ns none, while the bias has
  had little time to fall. The supply coming up with EN already high gives no PRE either, and the loop then wakes
  from its off state without the presets.
- END has no hysteresis. Ripple of 40 mV at 50 MHz on VDDA made PRE chatter once near the trip point in a review
  model of the timer; 20 mV did not.
- TRIM may change at any time, because the DAC only steers current and holds no state. A code step while enabled
  moves OUT through the sense loop's transient, and the step bench changes the code live so that the junction
  figure covers it.

## Benches

Every deck uses the same fixture (benches/fixture.spice and benches/sources.spice). VCM drives RSP through 10 Ω and
VCM − vsense drives RSN through 10 Ω. OUT carries 2 pF. EN and TRIM are driven by kit buffers. IREF comes from an
ideal PTAT current (1 µA × (T + 273.15)/298.15) mirrored by a kit PMOS pair on a supply of its own, so that VDDA
carries only the macro's current. The decks read `{vcm}` and `{vsense}`.

| Bench | Run | Figures |
|---|---|---|
| gain | DC sweep 50 mV to 10 mV | gain_error_pct, vout_fs_mv, headroom figures |
| offset | code 0, DC at 15 mV and 35 mV | offset_mv |
| dac | an operating point at each of the 31 codes at 25 mV, slope from 15 mV and 35 mV | min_step_mv, max_step_mv, range_pos_mv, range_neg_mv |
| trim | search at the trim condition (5 mV, nearest 60 mV) on the same sample, then the code held at this corner | offset_trimmed_mv, offset_4mv_mv, code |
| wake | codes 0, +15 and −15 (or code 0 alone with codes=1), each from a settled off state, then a second rise after a 100 ns low pulse | t_wake_us, vbs_fwd_max_v, vout_final_mv |
| step | shunt steps 0, 25, 45, 5 and 25 mV, then live trim changes 0 to −15, −15 to +7 and back, then EN falls | vout_settled_mv, vbs_fwd_max_v, t_settle_us |
| stab | AC loop gain with G opened by a voltage injection | pm_deg, ugf_mhz, gm_db |
| dacstab | AC loop gain of the DAC's reference loop, opened at dacdrive's input | pm_deg, ugf_mhz |
| supply | one transient: EN low with the trim pins at codes +15, −15, −0 and 0, then EN high | iq_off_na, iq_on_ua |
| model | block decks that set the behavioural model's parameters, then the model against the whole circuit at 25 mV, at 10, 25 and 50 mV with codes 0, ±15, +5, −10 and +7, and in the wake-up | dout_mv, dout_max_mv, gain_error_pct, wake_error_pct |
| logic | Icarus testbench against a reference model, and the reset test, on the RTL and the routed netlist (no corner) | failures, reset_unknowns |
| flow | the control logic through the stock OpenROAD flow, timed at the slow and fast Liberty corners (no corner) | setup and hold slack at each corner, route_violations |
| events | a live trim step and a 5 ns low glitch on EN, for the datasheet (no row) | overshoot, settling and recovery times |

A bench must not pass because the circuit is dead, stuck or clipped. The wake deck holds code 0 to 12 × 25 mV
within 5 %, and codes ±15 to their own settled operating point, which must lie within 0.05 V to 0.58 V and at least
6 mV (input-referred) on its own side of code 0; otherwise it prints 99 µs, and once code 0 has printed 99 µs codes ±15 are not run (it says so in its log). The dac deck fails any code whose output
leaves 0.05 V to 0.58 V. The stab deck prints a failing margin when the loop gain at 100 Hz is below 20 dB or its
phase is more than 30° from zero. The junction maximum vbs_fwd_max_v covers the source and drain of every PMOS of the macro
against its own well and of every NMOS against the substrate, from a list that tools/junctions.py writes into
build/ from the schematics and, for the drawn blocks, from their extracted netlists.
The supply bench counts the enabled current only when OUT reads 12 times the shunt voltage within 5 %.
Every deck with EN high includes benches/enabled.spice, which starts the operating point near the enabled state
(logic levels, the DAC's reference loop, the output chain) and sets `.option noopiter`; the result is the
circuit's own (doc/failures/operating-point-from-scratch.md).

## Model, logic and production trim

The behavioural model (model/caelis.py, doc/model.md) is the sense loop's equation: R1 and R2, MS's gm about its
reference point, an amplifier with finite gain, an offset that moves with RSN and the trim DAC as counted segments and
an LSB, the bench's 10 Ω source, and clipping at the ends of G's swing. Its wake-up starts the loop at END from G
after the kick of stage2's switches, with A(s) and the output pole after it, and with a current out of IN_S and an
offset of the first stage that decay with the settling of the pair's bias. Transients of the bias and the amplifier
with the input held, or driven by a servo, give them. The model bench measures every parameter as one number from block decks at the run's own corner, never from the
amplifier and the sense cell closed together, then compares the model's settled output with the whole circuit at
25 mV (row model_agreement) and over 10 mV to 50 mV at codes 0, ±15, +5, −10 and +7 (row model_agreement_range), and
its wake-up with the circuit's (row model_wakeup, −5 % to +20 %).
The control logic is the RTL of doc/ctrl.md, checked in Icarus and routed by the stock flow with a virtual clock of
10 ns. The production trim (tools/production_trim.py, doc/trim_bench.md) shares the trim bench's search and writes
the code to fuse for each part, or rejects a part whose residual after trim is more than half the trim_step limit
or whose output is clipped or flat.

