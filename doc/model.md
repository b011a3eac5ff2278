# Behavioural model

The behavioural model (model/caelis.py) describes CAELIS as two DC curves that meet in the sense loop: the
amplifier's, which gives the input difference that holds each level of G, and the sense cell's, which gives the
current, N1 and OUT at each level of G. The model finds the loop's point from the two, and follows the loop about
that point through the amplifier's poles and the output pole for the wake-up sequence of EN, PRE and END. It uses
Python 3 and NumPy only. Its parameters come from a JSON file that the model bench (benches/model.py) writes from
block simulations at the run's own corner and common mode. No parameter is read from the amplifier and the sense
cell in a closed loop, and none from the whole circuit.

## Settled output

With d = V(N1) − V(RSN) at the amplifier's input, the two curves are:

- amplifier: d = dA(G, c, RSN) holds G, and IN_S draws iA(G, c, RSN) from N1,
- sense cell, RSP at VCM and N1 free: I(G), N1(G) and OUT(G), where I is the current of R1 and MS.

The bench's 10 Ω source Rs on RSP and the current iA drawn from N1 both act on the sense cell as a lower RSP,
by Rs (I + iA) + R1 iA, and a lower RSP acts as a higher G by as much. So the cell's state at G is read from its
curves at G + Δ, with Δ found by iteration, and N1 is the curve's N1 less Δ. R1 is taken as (VCM − N1)/I at the
curve's point.

The loop's point is the G at which the amplifier's d equals N1 − RSN, with RSN = VCM − vsense. Their difference
falls with G, so it has a single root, found by bisection over the G that both curves cover. Without a root, G sits
at an end of the amplifier's range and the loop is clipped:

| Clip | G | OUT |
|---|---|---|
| top | lowest G of the amplifier | the sense cell's OUT there, the model's ceiling |
| bottom | highest G of the amplifier | the sense cell's OUT there, near 0 V |

OUT is never negative.

The trim code c (sign and magnitude, −15 to +15) is held in the curves at codes 0, +15 and −15. A code in between
takes its curve in proportion, dA(c) = dA(0) + |c|/15 × (dA(±15) − dA(0)), and iA in the same way. The amplifier's
curves are held at three levels of RSN (VCM, VCM − 25 mV and VCM − 50 mV) and interpolated linearly between them.
Below VCM − 50 mV the last level is used.

The model's gain figure is the slope of OUT between 24 mV and 26 mV at code 0, against 12 V/V.

## Dynamics

For the wake-up the loop is linearised about its settled point at code 0:

- amplifier: G = Gref − A(s) (d − Vos),
- MS and R1: G = Gref − Rt (I − Iref) − Rs I, with Rt = −dG/dI from the sense curves,
- d = vsense − (R1 + Rs) I,

where Iref is the settled current, Gref its G with RSP at VCM, R1 the resistance that puts d at its settled value
(so it carries iA), and Vos the offset that puts the amplifier there at its DC gain A0. The linear loop therefore
settles exactly at the point of the curves. The trim steps are the curves' steps at that G.

The amplifier from d to G is

    A(s) = A0 (1 + s/ωz) / ((1 + s/ωp1)(1 + s/ωp2))

held in modal form, one state a pole in volts of G. A positive ωz is a left-half-plane zero and a negative one a
right-half-plane zero. MS and R1 are taken as static (the N1 pole lies near 100 MHz), and OUT follows MS's current
through the output pole of R2 and its load. The loop is integrated exactly between events with the matrix
exponential of its three states, at a 1 ns step.

The wake-up sequence, with EN rising at t = 0:

| Phase | From | Model |
|---|---|---|
| off | t < tbias | OUT = 0 |
| precharge | tbias to tpre | G held at its preset, OUT rises through the output pole towards the sense curve's OUT at Gpre |
| loop | max(tpre, tbias) | loop starts from G = Gpre − (Xpre − Xref), OUT from its level at END |
| trim | tdac | Vos moves from Vos(0) to Vos(c) |

At END the Miller capacitor carries an error of X straight onto G, so the loop starts from the preset of G less the
X error. We take Cc (0.5 pF) as much larger than the capacitance of G alone for this. The amplifier's states start
at the DC state that holds that level of G. The wake-up time is the last exit of OUT from 1 % of its settled value,
as in the wakeup row. The model's wake-up is a lower bound of the circuit's (see the limits below).

## Parameters

Every scalar is a finite number inside the range that the model's table gives, and every curve is a list of such
numbers on a G list that rises at every point. The sense current and the amplifier's d must fall with G. A missing
file, a file that is not JSON, a missing key, a value that is not a number, NaN, infinity, a value out of range or a
curve of the wrong length stops the model with an error that names it.

| Parameter | Meaning | Source |
|---|---|---|
| sense_g_v, sense_current_a, sense_n1_v, sense_out_v | I, N1 and OUT of the sense cell against G, N1 free | sense deck, G from 0.1 V to VDDA in 2 mV steps |
| rsp_v | VCM, RSP of the sense curves | the run |
| source_ohm | Rs | the fixture's rrsp (benches/sources.spice) |
| output_pole_hz | pole of OUT | sense deck, −3 dB of OUT over G with N1 free and the bench's 2 pF |
| amp_g_v, amp_rsn_v | G list and RSN levels of the amplifier's curves | amplifier deck |
| amp_d_v, amp_d_pos_v, amp_d_neg_v | d that holds G at codes 0, +15 and −15, one curve a level of RSN | amplifier deck, servo sweeps |
| amp_in_a, amp_in_pos_a, amp_in_neg_a | current that IN_S draws, as above | amplifier deck, current of the servo |
| amp_gain, amp_pole1_hz, amp_pole2_hz, amp_zero_hz | A(s) | amplifier deck, AC from 1 Hz, fitted up to 3 MHz |
| x_reference_v | Xref | amplifier deck, servo at the sense deck's G for 25 mV, code 0 |
| g_preset_v, x_preset_v | Gpre, Xpre | amplifier deck, operating point with PRE held high |
| reference_vsense_v | 25 mV, the point of the gain figure | the bench |
| precharge_s | tpre, EN to END | timer deck |
| bias_start_s | tbias | bias deck, both BN and BP within 5 % of their swing |
| dac_start_s | tdac | bias deck, last exit of the DAC gate line from 1 % of its swing |

The block decks are built by the bench from the run's header and netlist, so the drawn blocks are their extracted
netlists there as in every other bench. IREF comes from the fixture's own PTAT source and kit mirror in every deck.

- **sense deck**: the sense cell alone, RSP at VCM, G swept from 0.1 V to VDDA. One copy has N1 free and gives the
  curves. One has N1 held at VCM − 25 mV and gives the G at which the source on N1 carries no current, which is
  only used as the amplifier deck's reference G.
- **timer deck**: the wake cell alone with a 100 ps EN edge.
- **amplifier deck**: bias and amp, with the logic's outputs (ENA, ENA_N, PRE, TP, TN) as ideal levels and RSN as
  an ideal source. G drives a copy of the sense cell whose N1 is held at RSN, which is MS with its source held as
  the loop holds it. A servo (a behavioural source) sets IN_S − IN_R to 50 mV × tanh((G − Gt)/50 mV), and the
  deck sweeps Gt from 50 mV to VDDA − 50 mV in 10 mV steps at each code and each level of RSN. Points with |d|
  above 40 mV are the amplifier at a rail and are dropped. With PRE high, IN_S follows the sense cell's N1 at
  the preset G instead, from its curve, as it does in the circuit while the loop is open. A(s) is −v(G)/v(IN_S)
  with a voltage source in series with the servo. Above about 3 MHz that ratio reads the feedthrough of MS
  rather than the amplifier, so the fit stops there, and the bench stops with an error if the fit misses the
  response by more than 5 % below 3 MHz or gives complex or unstable poles.
- **bias deck**: bias, amp and sense in a transient from ENA low, with PRE high for the timer deck's tpre. Only
  BN, BP and the DAC's gate line are read from it.

## Model bench

The bench (`python3 benches/model.py`, bench `model` of the main configuration) runs the four block decks, writes
model_parameters.json into its run folder, and loads it through the model. It then runs the whole circuit through
the common fixture: operating points at 25 mV, 10 mV and 50 mV at each of the codes 0, +15 and −15 (the trim
bench's deck, with G printed), and a transient from EN low as in the wake bench, with EN rising at 0.5 µs and the
final value the mean of OUT over the last 0.5 µs of 5 µs. It prints:

| Figure | Meaning | Unit |
|---|---|---|
| dout_mv | the model's settled OUT less the whole circuit's at 25 mV and code 0, magnitude | mV |
| dout_max_mv | the largest such difference over the nine points, less the clipped ones | mV |
| out_ceiling_model_mv | the model's ceiling | mV |
| out_model_mv, out_circuit_mv | the two settled outputs at 25 mV and code 0 | mV |
| t_wake_model_us, t_wake_circuit_us | wake-up to 1 % of final, code 0 | µs |
| out_final_circuit_mv | the whole circuit's output at the end of its transient | mV |
| gain_error_pct | the model's gain against 12 V/V | % |

A point of the range check is left out when the model's loop is clipped, or when the circuit's G lies within 20 mV
of an end of the amplifier's range. The bench names every point left out in its log, with both outputs, and
prints each compared point. It stops with an error if the point at 25 mV and code 0 is clipped. Any ngspice
error, a missing or unreadable result, a waveform that has not settled, or a parameter out of range makes the
bench exit with an error and print no figure. A run takes about 40 s on one core, a third of it the whole
circuit's transient.

Three rows read the bench at every corner and both ends of the common mode: model_agreement holds dout_mv to
3 mV, and our own rows model_agreement_range hold dout_max_mv to 3 mV and model_gain_error hold gain_error_pct to
±1.5 %, the gain_error row's limit. The planted fault sense_r2_unit_missing leaves one unit of R2 open, so R2
is 12.5 times R1, the sense curves give 12.5/12 of the OUT, and model_gain_error fails (+3.91 % and +3.97 % at tt,
`signoff sim signoff/caelis.toml model --corner tt -j 2` on a patched copy, schematic with the drawn core
extracted).

## Results

Each figure below comes from `signoff sim signoff/caelis.toml model --corner CORNER --out build/model2-CORNER -j 2`
at commit 0dc69d5; the sign-off run of `make test` at commit 61a3bad, with the routed logic, gave the same figures
at every corner. The circuit figures are from the schematic with the drawn core (bdpair, nload, trimdac)
extracted, and the others from the model. dout_mv and the outputs are at 25 mV and code 0.

| Corner | VCM | OUT, model | OUT, circuit | dout_mv | dout_max_mv | Wake-up, model | Wake-up, circuit | Model gain error |
|---|---|---|---|---|---|---|---|---|
| tt | 0.95 V | 299.06 mV | 299.06 mV | 0.0001 | 0.0025 | 0.78 µs | 1.11 µs | −0.43 % |
| tt | VDDA | 299.16 mV | 299.16 mV | 0.0001 | 0.0179 | 0.71 µs | 1.22 µs | −0.38 % |
| slow_cold | 0.95 V | 296.78 mV | 296.78 mV | 0.0001 | 0.0033 | 0.93 µs | 1.19 µs | −0.39 % |
| slow_cold | VDDA | 296.68 mV | 296.68 mV | 0.0003 | 0.0179 | 0.91 µs | 1.30 µs | −0.33 % |
| fast_hot | 0.95 V | 300.16 mV | 300.16 mV | 0.0005 | 0.0016 | 0.46 µs | 0.99 µs | −0.56 % |
| fast_hot | VDDA | 300.28 mV | 300.28 mV | 0.0009 | 0.0177 | 0.62 µs | 1.11 µs | −0.47 % |

At every corner and both ends of the common mode the point at 10 mV and code −15 is clipped at the bottom in both
the model and the circuit (the loop asks for less than no current) and is left out. No other point clipped. The
largest difference is at 10 mV, the one level of RSN that the amplifier's curves interpolate. The model's ceiling
lies at 858 mV to 860 mV with VCM at 0.95 V and at 982 mV to 1201 mV with VCM at VDDA, above the 790 mV that the
highest point (50 mV, code +15, fast_hot) reached.

With the planted fault applied to a copy of the project (`patch -p1`, `make layout`), the same command with
`--corner tt,slow_cold,fast_hot` gave the figures below. The sign-off's own fault check in `make test` at commit
61a3bad caught the fault on model_gain_error at all six points (−8.64 % to −8.84 %).

| Corner | VCM | OUT, model | OUT, circuit | dout_mv | dout_max_mv | Model gain error |
|---|---|---|---|---|---|---|
| tt | 0.95 V | 274.14 mV | 274.14 mV | 0.0001 | 0.0023 | −8.73 % |
| tt | VDDA | 274.23 mV | 274.23 mV | 0.0001 | 0.0164 | −8.69 % |
| slow_cold | 0.95 V | 272.05 mV | 272.05 mV | 0.0001 | 0.0030 | −8.69 % |
| slow_cold | VDDA | 271.96 mV | 271.96 mV | 0.0003 | 0.0164 | −8.64 % |
| fast_hot | 0.95 V | 275.14 mV | 275.14 mV | 0.0005 | 0.0014 | −8.84 % |
| fast_hot | VDDA | 275.26 mV | 275.26 mV | 0.0008 | 0.0163 | −8.77 % |

model_gain_error fails at every corner and both ends of the common mode. The model follows the faulty circuit, so
model_agreement and model_agreement_range are met under the fault, as they should be: they judge the model, not
the design.

### How the difference at fast_hot was traced

The first version of the model read Gref, Iref and Vos from the amplifier and the sense cell in a closed loop at
25 mV, and put the settled output within 0.3 mV of the circuit. At fast_hot it read 0.19 mV (0.95 V) and 0.30 mV
(VDDA) high, ten times the tt difference. We reworked the extraction in three steps and kept each result:

1. Amplifier curves at RSN = VCM − 25 mV only, with the fixture's IREF mirror in place of an ideal PTAT source.
   At tt the points at 25 mV agreed within 0.2 µV, but dout_max_mv was 0.90 mV (0.95 V) and 1.53 mV (VDDA), the
   largest at 50 mV and code −15. The difference changed sign with the code, so the trim DAC's step moves with the
   pair's input level (RSN).
2. Curves at three levels of RSN. At tt dout_max_mv fell to 0.018 mV. At fast_hot the model still read 0.16 mV
   (0.95 V) and 0.26 mV (VDDA) high at every point, the same at every code and input. A hand rerun of the
   amplifier deck at fast_hot and VDDA showed that IN_S draws 4.7 nA from N1 there (the leakage of the pair's
   bulk-driven input well). R1 supplies it, so MS carries 4.7 nA less, and OUT falls by 60 kΩ × 4.7 nA = 0.28 mV.
3. The current drawn by IN_S as curves of its own, taken in the sense cell as a load on N1. The difference at
   fast_hot fell to 0.9 µV at 25 mV and 0.018 mV over the range. This is the version in the table above.

## Tests

tests/test_model.py checks each equation against a hand-worked case whose curves are straight lines
(tests/cases/model_hand.py), so the closed forms of the loop hold exactly: ideal and finite loop gain, the shunt
source, a point solved from the curves with every term, the offset at codes ±5 and ±15, the amplifier's common mode
at, between and beyond its levels, the current drawn by IN_S, the clip at the ceiling and at the bottom, the linear
loop's settled point, the amplifier's response at its pole and the wake-up of a known sequence. It also checks the
parameter file's errors, the bench's fit and waveform arithmetic, and the whole bench against a stand-in for
ngspice (tests/cases/fake_ngspice_model.py) that answers every deck with a known circuit, including a point left out
of the range check.

## Records

`make model-records` runs the model bench once at tt with VCM 0.95 V and then, from the model alone, writes the
transfer from 0 mV to 50 mV in 1 mV steps at every code (build/model/transfer.csv) and the wake-up at code 0 from
5 mV to 50 mV (build/model/wakeup.csv). tools/model_records.py draws doc/model-transfer.png, with the model's
ceiling as a dashed line, and doc/model-wakeup.png from them. Both pictures come from the model with the parameters
of that run. In the run of this version the model put the wake-up between 0.68 µs (20 mV, nearest the current
of the G preset) and 1.48 µs (5 mV). The ceiling lies at 860 mV.

## Limits of the model

- The model's wake-up is a lower bound. It is shorter than the circuit's by 0.26 µs to 0.54 µs in the runs above.
  We reran the bench's whole-circuit wake transient and its bias deck by hand at tt and VCM 0.95 V with more nodes
  saved. Two things are missing from the model:
  - X sits about 20 mV above its DC preset at END (0.446 V against 0.423 V), because G reaches its preset only as
    BP settles. G undershoots to 0.476 V after END, and OUT overshoots to 354 mV in the circuit.
  - The pair's gate bias VG and TAIL are still settling at END (VG near 0.28 V against 0.448 V settled, with a time
    constant of about 0.2 µs). N1 − RSN stays between −3 mV and −0.5 mV from 0.1 µs to 0.4 µs after END and decays
    with VG, which is the slow tail of the circuit's wake-up. The bias deck shows it in the same way, so it lies in
    bias, amp and sense and not in the logic or the fixture.

  The model takes DC presets and a settled bias at END. We tried a later bias start on the tt run at VCM 0.95 V,
  with the bias deck rerun by hand to save VG and TAIL. VG comes within 5 % of its swing 623 ns after ENA and TAIL
  525 ns after it, against 261 ns for BP. Taking either as the bias start gave a model wake-up of 1.17 µs or
  1.08 µs against the circuit's 1.11 µs. Neither describes the circuit, whose loop runs from END at a low gain
  while VG settles, so we kept the DC presets and call the model's wake-up a lower bound. No row reads it.
- The curves hold the circuit only at the run's own VCM, and the model is not meant for another.
- The range check's codes (0 and ±15) and its inputs at 25 mV and 50 mV lie on the curves' own codes and RSN levels.
  It therefore checks the decomposition into the two curves and the loop's solution, and the interpolation in RSN
  only at 10 mV. The codes in between are proportional and are not compared with the circuit.
- The bench refuses a header that draws mismatch, because every deck draws its values in its own device order and
  the block decks would not see the whole circuit's sample. The model is compared at the corners alone.
