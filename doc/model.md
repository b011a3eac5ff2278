# Behavioural model

The behavioural model (model/caelis.py) describes CAELIS by the equations of its sense loop: the sense cell's two
resistors and MS, an amplifier with finite gain, an input offset and two poles and a zero, the trim DAC as counted
segments and an LSB, the bench's source on RSP and clipping at the ends of G's swing. Every parameter is one number
that a block deck measures at the run's own corner and common mode. No parameter is read from the amplifier and the
sense cell in a closed loop, and none from the whole circuit. It uses Python 3 and NumPy only.

## Settled output

With I the current of R1, d = V(N1) − V(RSN) at the amplifier's input and Rs the source on RSP:

    d = vsense − (R1 + Rs) I
    G = Gref − A0 (d − Vos(c, RSN))
    I − iA = Iref + gm (N1 − G − VSGref),   N1 = VCM − (R1 + Rs) I
    OUT = R2 (I − iA)

The reference point is the sense deck's: N1 held 25 mV below RSP, at the G (Gref) where MS carries all of R1's
current Iref, so VSGref = VCM − 25 mV − Gref. iA is the current that IN_S draws from N1. Solved for I:

    I = (Iref + iA + gm (VCM − VSGref − Gref) + gm A0 (vsense − Vos)) / (1 + gm (R1 + Rs)(1 + A0))

For A0 → ∞ this is OUT = R2 ((vsense − Vos)/(R1 + Rs) − iA). The model's gain figure is the slope of OUT between
24 mV and 26 mV at code 0, against 12 V/V.

The offset is

    Vos(c, RSN) = Vos0 + kcm (RSN − (VCM − 25 mV)) − shift(c)

where a code of magnitude m switches m >> 1 segments and, for an odd m, the LSB unit (the decoding of the trim
switches), so shift(c) = (m >> 1) Wseg + (m & 1) Wlsb with the positive side's weights for c > 0 and minus the
negative side's for c < 0.

The loop clips in two ways:

| Clip | Condition | G | OUT |
|---|---|---|---|
| top | G below its swing, or OUT above the ceiling | Glow | the ceiling |
| bottom | G above its swing, or MS asked for less than no current | Ghigh | R2 × (MS's current with G held at Ghigh), at least 0 |

## Wake-up

The wake-up follows the circuit's sequence from EN rising at t = 0:

| Phase | From | Model |
|---|---|---|
| off | t < tbias | OUT = 0 |
| precharge | tbias to tpre | G held at its landing point Gland, OUT rises through the output pole towards R2 × MS's current there |
| loop | max(tpre, tbias) | loop starts from G = Gkick, OUT from its level at END, with the first stage's bias still settling |

With G held, MS's current is I = (Iref + iA + gm (VCM − G − VSGref)) / (1 + gm (R1 + Rs)). Gland is G at the end of
the precharge in a transient of the bias and the amplifier, not its DC preset.

When PRE falls, stage2's switches close and kick G up by about 0.1 V within a few nanoseconds. X, which the preset
left 20 mV to 30 mV above its settled level, then drives G through the common source until the Miller capacitor has
brought X back, and G ends well below Gref (0.685 V against 0.773 V at tt with VCM = VDDA). Gkick is G at that point,
where X stops falling. The overshoot of OUT follows from it: MS carries more than its settled current until the
loop pulls G back, and the output pole integrates the excess.

The pair's gate bias VG and TAIL are still rising at END and settle with a time constant τb of about 0.15 µs.
While they rise the first stage is not yet the one that A(s) describes, in two ways that both decay with τb:

- the pair's gate-to-well capacitance pushes current out of IN_S into N1, so IN_S draws iA + e(t) with
  e(t) = e0 exp(−t/τb), and MS carries that much more for the same current in R1;
- the first stage has an extra offset v(t) = v0 exp(−t/τb), and the loop holds d at Vos + v(t).

After END the amplifier is A(s) = A0 (1 + s/ωz) / ((1 + s/ωp1)(1 + s/ωp2)) in modal form, one state a pole in volts
of G, started at the DC state that holds Gkick. MS and R1 are static (the N1 pole lies near 100 MHz), so
I = I0 + (e − gm (G − Gref))/(1 + gm (R1 + Rs)), d = vsense − (R1 + Rs) I, the amplifier's input is −(d − Vos − v),
and OUT follows R2 (I − iA − e) through the output pole. The five states (two of the amplifier, OUT, e and v) are
integrated exactly with the matrix exponential at a 1 ns step. The wake-up time is the last exit of OUT from 1 % of
its settled value, as in the wakeup row.

## Parameters

Every parameter is a finite number inside the range that the model's table gives. A missing file, a file that is
not JSON, a missing key, a value that is not a number, NaN, infinity, a value out of range or a Gref outside the
swing of G stops the model with an error that names it.

| Parameter | Meaning | Block deck that measures it |
|---|---|---|
| rsp_v | VCM | the run |
| source_ohm | Rs | the fixture's rrsp (benches/sources.spice) |
| r1_ohm | R1 | sense: 25 mV over R1's current at Gref |
| r2_ohm | R2 | sense: OUT over MS's current at Gref |
| ms_gm_s | gm of MS, source held | sense: MS's current 4 mV either side of Gref |
| g_reference_v, reference_current_a | Gref, Iref | sense: G where the source on N1 carries no current |
| output_pole_hz | pole of OUT | sense: −3 dB of OUT over G with N1 free and the bench's 2 pF |
| out_ceiling_v | OUT with G at Glow | sense: OUT with N1 free at Glow |
| amp_gain, amp_pole1_hz, amp_pole2_hz, amp_zero_hz | A(s) | amplifier: AC from 1 Hz, fitted up to 3 MHz |
| amp_offset_v | Vos0 | amplifier: d that holds Gref at code 0 |
| amp_cm_slope | kcm | amplifier: Vos0 with RSN 10 mV and 50 mV below VCM |
| amp_input_a | iA | amplifier: current of the servo into IN_S at Gref |
| dac_lsb_pos_v, dac_lsb_neg_v | Wlsb | amplifier: offset at codes +1 and −1 against code 0 |
| dac_segment_pos_v, dac_segment_neg_v | Wseg | amplifier: offset at codes ±15 less the LSB, over seven segments |
| g_low_v, g_high_v | Glow, Ghigh | amplifier: G over a sweep of the servo's target |
| reference_vsense_v | 25 mV, the reference point | the bench |
| precharge_s | tpre, EN to END | timer |
| bias_start_s | tbias | preset: BN and BP within 5 % of their swing |
| g_landing_v | Gland | preset: G 1 ns before PRE falls |
| g_kick_v | Gkick | start: G at X's lowest point 10 ns to 200 ns after END |
| amp_input_start_a, bias_settle_s | e0, τb | start: the held source's current less iA, 0.2 µs and 0.4 µs after END, as one exponential taken back to END |
| amp_offset_start_v | v0 | settle: IN_S − IN_R less Vos0, 0.4 µs after END, taken back to END with τb |

The block decks are built by the bench from the run's header and netlist, so the drawn blocks are their extracted
netlists there as in every other bench. IREF comes from the fixture's own PTAT source and kit mirror in every deck.

- **sense deck**: the sense cell alone, RSP at VCM, G swept from 0.1 V to VDDA. One copy has N1 held at VCM − 25 mV
  and gives the reference point, R1, R2 and gm. One has N1 free and gives the ceiling and the output pole.
- **timer deck**: the wake cell alone with a 100 ps EN edge.
- **amplifier deck**: bias and amp, with the logic's outputs (ENA, ENA_N, PRE, TP, TN) as ideal levels and RSN as
  an ideal source. G drives a copy of the sense cell whose N1 is held at RSN. A servo (a behavioural source) sets
  IN_S − IN_R to 50 mV × tanh((G − Gt)/50 mV). A sweep of Gt from 50 mV to VDDA − 50 mV gives the swing of G, and
  operating points at Gt = Gref give the offsets. The servo leaves G a few millivolts off Gref, so each offset is
  corrected by (G − Gref)/A0. A(s) is −v(G)/v(IN_S) with a voltage source in series with the servo. Above about
  3 MHz that ratio reads the feedthrough of MS rather than the amplifier, so the fit stops there, and the bench
  stops with an error if the fit misses the response by more than 5 % below 3 MHz or gives complex or unstable
  poles.
- **preset deck**: bias, amp and sense in a transient from ENA low, with PRE high for the timer deck's tpre. BN and
  BP are read, and G only up to END: stage2 does not drive G before END, so the loop is open while it is read.
- **start deck**: bias and amp in the same transient with IN_S held at RSN + Vos0 by an ideal source, and G on a
  copy of the sense cell whose N1 is held at RSN, so no loop closes after END. G and X give the kick, and the
  source's current gives e0 and τb. X can dip for a nanosecond as the switches close, so the search for its lowest
  point starts 10 ns after END.
- **settle deck**: as the start deck, with a servo that sets IN_S − IN_R to β (G − Gref), β = (R1 + Rs) gm /
  (1 + gm (R1 + Rs)) the share of G that the sense cell brings back to the input. The amplifier then recovers from
  the kick at the loop's own pace, and 0.4 µs after END its input holds only the offset of the settling bias.

## Model bench

The bench (`python3 benches/model.py`, bench `model` of the main configuration) runs the six block decks, writes
model_parameters.json into its run folder, and loads it through the model. It then runs the whole circuit through
the common fixture: operating points at 25 mV, 10 mV and 50 mV at each of the codes 0, +15, −15, +5, −10 and +7 (the
trim bench's deck, with G printed), and a transient from EN low as in the wake bench, with EN rising at 0.5 µs and
the final value the mean of OUT over the last 0.5 µs of 5 µs. Codes +5, −10 and +7 have unequal bits, so they check
the count of segments and the LSB as well as the ends of the range. It prints:

| Figure | Meaning | Unit |
|---|---|---|
| dout_mv | the model's settled OUT less the whole circuit's at 25 mV and code 0, magnitude | mV |
| dout_max_mv | the largest such difference over the eighteen points, less the clipped ones | mV |
| out_ceiling_model_mv | the model's ceiling | mV |
| out_model_mv, out_circuit_mv | the two settled outputs at 25 mV and code 0 | mV |
| t_wake_model_us, t_wake_circuit_us | wake-up to 1 % of final at 25 mV, code 0 | µs |
| wake_error_pct | t_wake_model / t_wake_circuit − 1 | % |
| out_peak_model_mv, out_peak_circuit_mv | highest OUT over the wake-up | mV |
| out_final_circuit_mv | the whole circuit's output at the end of its transient | mV |
| gain_error_pct | the model's gain against 12 V/V | % |

A point of the range check is left out when the model's loop is clipped, or when the circuit's G lies within 20 mV
of an end of G's swing. The bench names every point left out in its log, with both outputs, and prints each
compared point. It stops with an error if the point at 25 mV and code 0 is clipped. Any ngspice error, a missing or
unreadable result, a waveform that has not settled, or a parameter out of range makes the bench exit with an error
and print no figure.

Four rows read the bench at every corner and both ends of the common mode: model_agreement holds dout_mv to 3 mV,
and our own rows model_agreement_range hold dout_max_mv to 3 mV, model_gain_error hold gain_error_pct to ±1.5 %,
the gain_error row's limit, and model_wakeup hold wake_error_pct within −5 % and +20 %. A system that plans its first
sample from the model's wake-up must not be planned on a time that the part can't meet, so the model may read at
most 5 % faster than the circuit. The wakeup row's limit is 2 µs and the schematic is held to 1.6 µs, so a model
up to 20 % slower than a wake-up at 1.6 µs still reads below 2 µs.

The planted fault sense_r2_unit_missing leaves one unit of R2 open, so R2 is 12.5 times R1, the sense deck reads
R2 at 12.5/12 of its value, and model_gain_error fails. With the patch applied to a copy of the project (`patch -p1`, `make layout junctions`),
the model bench at tt (`signoff sim signoff/caelis.toml model --corner tt -j 2`, the matched-quad resistors) gave a
model gain error of +3.91 % (VCM 0.95 V) and +3.96 % (VDDA), against −0.23 % and −0.19 % without it, while
model_agreement_range (1.21 mV) and model_wakeup (+4.9 % and +5.4 %) stayed met, because the model follows the
faulty sense cell as it should.

## Results

Each figure below comes from `signoff sim signoff/caelis.toml model --corner tt,slow_cold,fast_hot -j 2` at commit
098f90d. The circuit figures are from the schematic with the drawn core (bdpair, nload, trimdac) extracted, and the
others from the model. dout_mv and the outputs are at 25 mV and code 0.

| Corner | VCM | OUT, model | dout_mv | dout_max_mv | Wake-up, model | Wake-up, circuit | wake_error_pct | Peak, model | Peak, circuit | Model gain error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.95 V | 299.06 mV | 0.0000 | 0.676 | 1.17 µs | 1.11 µs | +5.5 | 344.3 mV | 355.2 mV | −0.43 % |
| tt | VDDA | 299.16 mV | 0.0000 | 1.164 | 1.28 µs | 1.22 µs | +5.1 | 423.3 mV | 449.9 mV | −0.39 % |
| slow_cold | 0.95 V | 296.78 mV | 0.0002 | 0.807 | 1.28 µs | 1.19 µs | +7.9 | 308.7 mV | 310.4 mV | −0.39 % |
| slow_cold | VDDA | 296.68 mV | 0.0002 | 1.158 | 1.38 µs | 1.30 µs | +6.3 | 352.0 mV | 380.9 mV | −0.33 % |
| fast_hot | 0.95 V | 300.15 mV | 0.0006 | 0.574 | 1.07 µs | 0.99 µs | +8.0 | 340.0 mV | 325.3 mV | −0.56 % |
| fast_hot | VDDA | 300.27 mV | 0.0012 | 1.218 | 1.17 µs | 1.11 µs | +5.6 | 413.9 mV | 415.4 mV | −0.48 % |

The wake-up parameters of the same run:

| Corner | VCM | Gkick | Gref | e0 | v0 | τb |
|---|---|---|---|---|---|---|
| tt | 0.95 V | 0.484 V | 0.523 V | −433 nA | −7.4 mV | 149 ns |
| tt | VDDA | 0.685 V | 0.773 V | −712 nA | −14.3 mV | 147 ns |
| slow_cold | 0.95 V | 0.487 V | 0.468 V | −339 nA | −7.0 mV | 163 ns |
| slow_cold | VDDA | 0.555 V | 0.598 V | −472 nA | −10.1 mV | 163 ns |
| fast_hot | 0.95 V | 0.614 V | 0.618 V | −410 nA | −8.3 mV | 143 ns |
| fast_hot | VDDA | 0.929 V | 0.989 V | −773 nA | −15.5 mV | 141 ns |

At every corner and both ends of the common mode the point at 10 mV and code −15 is clipped at the bottom in both
the model and the circuit (the loop asks for less than no current) and is left out. The largest difference over the
range is at 50 mV and code −15 at every point, largest with VCM = VDDA, where the DAC's step has moved with the
pair's input level, which the model holds at its reference RSN.

Every row is met at every point. The model's wake-up is 5 % to 8 % longer than the circuit's, so a system that plans
from it waits a little longer than it needs to.

## Tests

tests/test_model.py checks each equation against a hand-worked case (tests/cases/model_hand.py): ideal and finite
loop gain, the shunt source, a point solved with every term, the DAC's count of segments and LSB at codes with
unequal bits (+5, +7, −10) and at ±1 and ±15, the amplifier's common mode, the current drawn by IN_S, MS's current
with G held, the clip at the ceiling and at the bottom, the amplifier's response at its pole and the wake-up of a
known sequence, with the overshoot that a low Gkick gives and the hand-worked response to the current and the offset
of the settling bias. It also checks the parameter file's errors, the bench's fit and waveform arithmetic, the
reading of the kick and of the settling current, and the whole bench against a stand-in for ngspice
(tests/cases/fake_ngspice_model.py) that answers every deck with a known circuit, including a point left out of the
range check.

## Records

`make model-records` runs the model bench once at tt with VCM 0.95 V and then, from the model alone, writes the
transfer from 0 mV to 50 mV in 1 mV steps at every code (build/model/transfer.csv) and the wake-up at code 0 from
5 mV to 50 mV (build/model/wakeup.csv). tools/model_records.py draws doc/model-transfer.png, with the model's
ceiling as a dashed line, and doc/model-wakeup.png from them. Both pictures come from the model with the parameters
of that run. The rows of the run are written to build/model/rows.txt. A missed row is noted there and the records are
drawn all the same; a bench error stops the target.

## Limits of the model

- The kick and the settling bias are read with the input held at 25 mV and code 0 and used at every input and
  code. At code 0 every select switch of the trim DAC is open, so the DAC takes no part in the wake-up there. At
  other codes the settling of its gate line after END is not in the model, and the bench compares the wake-up at
  code 0 only.
- The model's peak is 0.4 % to 7.6 % below the circuit's at five points and 4.5 % above it at fast_hot with VCM
  0.95 V.
  The loop starts from Gkick at END, while in the circuit G reaches it about 0.1 µs later.
- The parameters hold the circuit only at the run's own VCM, and the model is not meant for another.
- MS is held as one transconductance about its point at 25 mV. Its VSG is not linear in its current over a decade,
  so below a few millivolts, where the circuit's output leaves its line, the model stays linear. The agreement rows
  start at 10 mV, and the model is meant for 10 mV to 50 mV.
- The DAC's weights are taken at the reference RSN (25 mV), so the step's move with the pair's input level shows
  as up to 1.2 mV at 50 mV and code −15.
- The bench refuses a header that draws mismatch, because every deck draws its values in its own device order and
  the block decks would not see the whole circuit's sample. The model is compared at the corners alone.
