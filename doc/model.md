# Behavioural model

The behavioural model (model/caelis.py) describes CAELIS as the sense loop around a linear amplifier, followed by the
output pole, with the wake-up sequence of EN, PRE and END in front of it. It uses Python 3 and NumPy only. Its
parameters come from a JSON file that the model bench (benches/model.py) writes from block simulations at the run's
own corner and common mode, and the same bench compares the model's settled output with the whole circuit's.

## Settled output

The loop forces N1 towards RSN. With d = V(N1) − V(RSN) at the amplifier's input, the amplifier and the sense cell
each tie G to the current I in R1 and MS:

- amplifier: G = Gref − A0 (d − Vos(c)),
- MS and R1 with N1 free: G = Gref − Rt (I − Iref) − Rs I,
- and d = vsense − (R1 + Rs) I,

where Gref and Iref are the reference point (25 mV, code 0) at which Vos is read, Rt = −dG/dI is the transresistance
of MS and R1 together, and Rs is the 10 Ω source on RSP. Solving for I gives

    I = (A0 (vsense − Vos(c)) + Rt Iref) / (Rt + Rs + A0 (R1 + Rs)),     OUT = (R2/R1) R1 I

and OUT is never negative. The loop gain is T = A0 β with β = R1/Rt, the share of a change of G that reaches R1.
With Rs = 0 and Vos = 0 the transfer is (R2/R1) vsense T/(1 + T), the usual finite-loop-gain error. At the reference
point the expression gives Iref exactly, whatever A0 is.

The trim code c (sign and magnitude, −15 to +15) moves the offset by one input-referred step a code, with a step of
its own on either side, because the positive codes sink from DS and the negative codes from DR:

    Vos(c) = Vos − c × step+   for c > 0,     Vos(c) = Vos − c × step−   for c < 0.

A positive code lowers Vos and so raises OUT. The model's gain figure is the slope dOUT/dvsense of the expression
above, against 12 V/V.

## Dynamics

The amplifier from d to G is

    A(s) = A0 (1 + s/ωz) / ((1 + s/ωp1)(1 + s/ωp2))

held in modal form, one state a pole in volts of G. A positive ωz is a left-half-plane zero and a negative one a
right-half-plane zero. MS and R1 are taken as static (the N1 pole lies near 100 MHz), and OUT follows R1's current
through the output pole of R2 and its load. The loop is integrated exactly between events with the matrix
exponential of its three states, at a 1 ns step.

The wake-up sequence, with EN rising at t = 0:

| Phase | From | Model |
|---|---|---|
| off | t < tbias | OUT = 0 |
| precharge | tbias to tpre | G held at its preset, OUT rises through the output pole towards the preset's current |
| loop | max(tpre, tbias) | loop starts from G = Gpre − (Xpre − Xref), OUT from its level at END |
| trim | tdac | Vos moves from Vos(0) to Vos(c) |

At END the Miller capacitor carries an error of X straight onto G, so the loop starts from the preset of G less the
X error. We take Cc (0.5 pF) as much larger than the capacitance of G alone for this. The amplifier's states start
at the DC state that holds that level of G. The wake-up time is the last exit of OUT from 1 % of its settled value,
as in the wakeup row.

## Parameters

Every parameter is a finite number inside the range that the model's table gives. A missing file, a file that is not
JSON, a missing key, a value that is not a number, NaN, infinity or a value out of range stops the model with an
error that names it.

| Parameter | Meaning | Source |
|---|---|---|
| gain_ratio | R2/R1 at the reference point | sense deck, OUT/vsense where MS carries R1's current exactly |
| r1_ohm | R1 | sense deck, vsense over the current from RSP |
| ms_transresistance_ohm | Rt = −dG/dI | sense deck, second copy with N1 free, ±5 mV about Gref |
| output_pole_hz | pole of OUT | sense deck, −3 dB of OUT over G with N1 free and the bench's 2 pF |
| source_ohm | Rs | the fixture's rrsp (benches/sources.spice) |
| amp_gain, amp_pole1_hz, amp_pole2_hz, amp_zero_hz | A(s) | amplifier deck, AC from 1 Hz, fitted up to 3 MHz |
| offset_v | Vos, d at the reference point | amplifier deck, operating point at code 0 |
| dac_step_pos_v, dac_step_neg_v | trim steps | amplifier deck, operating points at codes +15 and −15 |
| g_reference_v, x_reference_v, reference_current_a | Gref, Xref, Iref | amplifier deck at code 0 |
| g_preset_v, x_preset_v | Gpre, Xpre | amplifier deck, operating point with PRE held high |
| precharge_s | tpre, EN to END | timer deck |
| bias_start_s | tbias | bias deck, both BN and BP within 5 % of their swing |
| dac_start_s | tdac | bias deck, last exit of the DAC gate line from 1 % of its swing |

The block decks are built by the bench from the run's header and netlist, so the drawn blocks are their extracted
netlists there as in every other bench:

- **sense deck**: the sense cell alone, RSP at VCM, G swept from 0.1 V to VDDA. One copy has N1 held at VCM − 25 mV
  and gives the G at which the source on N1 carries no current, one copy has N1 free.
- **timer deck**: the wake cell alone with a 100 ps EN edge.
- **amplifier deck**: bias, amp and sense, with the logic's outputs (ENA, ENA_N, PRE, TP, TN) as ideal levels, IREF
  as an ideal PTAT current and RSP and RSN as ideal sources. The loop is closed at DC through MS and R1, so that the
  operating point is the amplifier's own at its real load, and opened for AC by a voltage source in series with G,
  as in the stab deck. A(s) is −v(G of the amplifier)/v(N1). The operating points at codes ±15 are moved to the G
  of code 0 along A0 before the steps are taken. Above about 3 MHz that ratio reads the feedthrough of MS rather
  than the amplifier, so the fit stops there, and the bench stops with an error if the fit misses the response by
  more than 5 % below 3 MHz or gives complex or unstable poles.
- **bias deck**: the amplifier deck's circuit in a transient from ENA low, with PRE high for the timer deck's tpre.

The bench never takes a parameter from a whole-circuit run.

## Model bench

The bench (`python3 benches/model.py`, bench `model` of the main configuration) runs the four block decks, writes
model_parameters.json into its run folder, and loads it through the model. It then runs the whole circuit through
the common fixture twice: an operating point at 25 mV and code 0 (the trim bench's deck), and a transient from EN
low as in the wake bench, with EN rising at 0.5 µs and the final value the mean of OUT over the last 0.5 µs of 5 µs.
It prints:

| Figure | Meaning | Unit |
|---|---|---|
| dout_mv | model's settled OUT less the whole circuit's, magnitude | mV |
| out_model_mv, out_circuit_mv | the two settled outputs | mV |
| t_wake_model_us, t_wake_circuit_us | wake-up to 1 % of final, code 0 | µs |
| out_final_circuit_mv | the whole circuit's output at the end of its transient | mV |
| gain_error_pct | the model's gain against 12 V/V | % |

Any ngspice error, a missing or unreadable result, a waveform that has not settled, or a parameter out of range
makes the bench exit with an error and print no figure. A run takes about 25 s on one core.

The row model_agreement holds dout_mv to 3 mV. Our own row model_gain_error holds gain_error_pct to ±1.5 %, the
gain_error row's limit, at every corner and both ends of the common mode. The planted fault sense_r2_unit_missing
ends R2's eleventh unit on VSS, so R2 has eleven units. The sense deck then reads a ratio of 11 and the row fails.

## Results

Each figure below comes from `signoff sim signoff/caelis.toml model --corner CORNER -j 2` on this version. The
circuit figures are from the schematic with the drawn core (bdpair, nload, trimdac) extracted, and the others from
the model. All runs are at 25 mV and code 0.

| Corner | VCM | OUT, model | OUT, circuit | dout_mv | Wake-up, model | Wake-up, circuit | Model gain error |
|---|---|---|---|---|---|---|---|
| tt | 0.95 V | 299.09 mV | 299.06 mV | 0.031 | 0.81 µs | 1.11 µs | −0.51 % |
| tt | VDDA | 299.20 mV | 299.16 mV | 0.035 | 0.75 µs | 1.22 µs | −0.51 % |
| slow_cold | 0.95 V | 296.80 mV | 296.78 mV | 0.021 | 0.95 µs | 1.19 µs | −0.47 % |
| slow_cold | VDDA | 296.70 mV | 296.68 mV | 0.022 | 0.93 µs | 1.30 µs | −0.45 % |
| fast_hot | 0.95 V | 300.35 mV | 300.16 mV | 0.193 | 0.60 µs | 0.99 µs | −0.65 % |
| fast_hot | VDDA | 300.58 mV | 300.28 mV | 0.296 | 0.53 µs | 1.11 µs | −0.63 % |

The model's settled output is within 0.3 mV of the circuit at every corner and common mode, against 3 mV. The
largest difference is at fast_hot, where the model reads high. We did not trace it further.

With the planted fault applied to a copy of the project (`patch -p1`, `make layout`), the same command with
`--corner tt,slow_cold,fast_hot` gave a model gain error of −8.74 % to −8.93 % at both ends of the common mode, so model_gain_error fails
at every corner where it runs. The model still follows the faulty circuit (dout_mv at most 0.27 mV, OUT 272 mV to
276 mV). The whole sign-off with its fault check (`signoff run`) was not run.

## Tests

tests/test_model.py checks each equation against a hand-worked case (ideal and finite loop gain, the shunt source,
the offset at codes ±5 and ±15, the amplifier's response at its pole, the wake-up of a known sequence), the
parameter file's errors, the bench's fit and waveform arithmetic, and the whole bench against a stand-in for ngspice
(tests/cases/fake_ngspice_model.py) that answers every deck with a known circuit.

## Records

`make model-records` runs the model bench once at tt with VCM 0.95 V and then, from the model alone, writes the
transfer from 0 mV to 50 mV in 1 mV steps at every code (build/model/transfer.csv) and the wake-up at code 0 from
5 mV to 50 mV (build/model/wakeup.csv). tools/model_records.py draws doc/model-transfer.png and doc/model-wakeup.png
from them. Both pictures come from the model with the parameters of that run. In the run of this version the model
put the wake-up between 0.51 µs (20 mV, nearest the current of the G preset) and 1.13 µs (5 mV).

## Limits of the model

- The model's wake-up is shorter than the circuit's by 0.2 µs to 0.6 µs. We reran the bench's whole-circuit wake
  transient and its bias deck by hand at tt and VCM 0.95 V with more nodes saved. Two things are missing from the model:
  - X sits about 20 mV above its DC preset at END (0.446 V against 0.423 V), because G reaches its preset only as
    BP settles. G undershoots to 0.476 V after END, and OUT overshoots to 354 mV in the circuit.
  - The pair's gate bias VG and TAIL are still settling at END (VG near 0.28 V against 0.448 V settled, with a time
    constant of about 0.2 µs). N1 − RSN stays between −3 mV and −0.5 mV from 0.1 µs to 0.4 µs after END and decays
    with VG, which is the slow tail of the circuit's wake-up. The bias deck shows it in the same way, so it lies in
    bias, amp and sense and not in the logic or the fixture.

  The model takes DC presets and a settled bias at END. Reading the presets from stage2 and bias alone, the first
  version, gave the same wake-up time within 0.02 µs.
- MS is linearised about the reference point, so the transfer away from 25 mV carries the curvature of MS only
  through the loop-gain term.
- OUT is clipped at 0 V but not at the top. The circuit's own ceiling is not modelled.
- The bench refuses a header that draws mismatch, because every deck draws its values in its own device order and
  the block decks would not see the whole circuit's sample. The model is compared at the corners alone.
