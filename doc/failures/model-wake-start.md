# Model wake-up shorter than the circuit's

The behavioural model's wake-up came out 7 % to 55 % shorter than the whole circuit's over the three corners and both
ends of the common mode (model bench, `signoff sim signoff/caelis.toml model --corner tt,slow_cold,fast_hot -j 2`,
schematic with the drawn core extracted, commit 2980f8c). The worst was tt with VCM = VDDA: 0.55 µs against 1.22 µs,
with the model peaking at the settled 299 mV where the circuit overshoots to 450 mV.

Cause: the model started the loop at END from the landing points of G and X read just before PRE falls, with a first
stage that is settled from END on. In the circuit two things happen after END that a held preset can't show:

- stage2's switches kick G up by about 130 mV within 4 ns, and G then falls well below its settled level before the
  first stage has taken over, so MS carries far more than its settled current for the first 0.1 µs;
- the pair's gate bias VG (about 4 pF of gate on a 2 µA replica) and TAIL are still rising after END. While they
  rise, the pair's gate-to-well capacitance pushes current out of IN_S into N1, and the first stage has an offset of
  its own. Both decay with VG's time constant of about 0.15 µs, and that, not the loop, sets the slow tail of OUT.

We made three attempts, each measured with the model bench over the six points. The first is the original model
above. The figures of the second and of the first half of the third come from the model alone, run on the parameter
files of the final run (`signoff sim signoff/caelis.toml model --corner tt,slow_cold,fast_hot -j 2` at commit
098f90d) with the terms not yet added set to zero; the circuit's figures are those of the same run. Every figure is from the model against
the schematic with the drawn core extracted.

| Corner | VCM | Circuit | Attempt 1 | Attempt 2, kick | Attempt 3, input current only | Attempt 3, with offset |
|---|---|---|---|---|---|---|
| tt | 0.95 V | 1.11 µs | −35.6 % | −56.5 % | −19.0 % | +5.5 % |
| tt | VDDA | 1.22 µs | −55.3 % | −27.3 % | −14.5 % | +5.1 % |
| slow_cold | 0.95 V | 1.19 µs | −6.7 % | −9.7 % | −17.8 % | +7.9 % |
| slow_cold | VDDA | 1.30 µs | −21.8 % | −51.3 % | −18.6 % | +6.3 % |
| fast_hot | 0.95 V | 0.99 µs | −37.4 % | −36.3 % | −30.7 % | +8.0 % |
| fast_hot | VDDA | 1.11 µs | −34.0 % | −34.9 % | −17.1 % | +5.6 % |

- **Attempt 2, the kick.** A new block deck runs the bias and the amplifier from EN low with IN_S held at RSN plus
  the amplifier's offset and MS on G with its source held, so no loop closes after END. The loop now starts from G
  at X's lowest point 10 ns to 200 ns after END (0.685 V at tt with VCM = VDDA, 89 mV below Gref). The first
  reading of the end of the kick, X's return to its settled level, failed at tt because X only nears that level
  and at fast_hot because X first dips for a nanosecond as the switches close. Alone, the kick gives an overshoot
  but the loop then settles within about 0.2 µs, so the wake-up stayed short.
- **Attempt 3, a first stage that follows its bias.** The same deck gives the current that the held source on IN_S
  takes. After the kick it is one clean exponential (−182 nA, −92 nA and −47 nA at 0.2 µs, 0.3 µs and 0.4 µs after
  END at tt with VCM = VDDA), so two readings give the extra current at END and the bias's time constant (−712 nA,
  147 ns). With this alone five of the six points were met and fast_hot with VCM 0.95 V read −30.7 %, in a run of
  the same command on the bench without its settle deck as well as from the parameter files above. A
  second deck then sets IN_S − IN_R to the sense cell's feedback factor (R1 + Rs) gm / (1 + gm (R1 + Rs)) times
  G − Gref through a behavioural servo, so the amplifier recovers from the kick at the loop's pace, and its input
  0.4 µs after END, less the settled offset, taken back to END with the bias's time constant, is the first stage's
  extra offset (−14.3 mV at tt with VCM = VDDA). Its input matched the whole circuit's N1 − RSN within 10 % from
  0.35 µs to 0.8 µs after END at tt with VCM = VDDA (−1.61 mV against −1.53 mV at 0.35 µs, −0.40 mV against
  −0.42 mV at 0.5 µs).

Fix: attempt 3 with the offset. model_wakeup is met at every point, from +5.1 % to +8.0 %, and the peaks now read
344 mV to 423 mV at tt against the circuit's 355 mV and 450 mV.
