# Wake-up stretch of 1 µs not reached

The wake-up meets its 2 µs limit at every corner, but the stretch row wakeup_stretch (1 µs) is missed at 1.30 µs to
1.47 µs at tt and about 1.41 µs at slow_cold (wake bench, `signoff sim signoff/caelis.toml wake --corner tt`,
schematic with the drawn core extracted, gain resistors of matched quads). At tt and VCM = VDDA, OUT overshoots to
445 mV against 300 mV, and the wake time is the recovery from that overshoot.

## Cause

We saved the bias nodes in a copy of that run's deck (tt, VCM = VDDA, code 0, 25 mV, 4 µs, same netlist). EN rises
at 1.005 µs and END follows at about 1.37 µs.

| Node | At END | Settled | Settled by |
|---|---|---|---|
| BP | 0.836 V | 0.833 V | 1.30 µs |
| TAIL | 0.78 V | 1.018 V | about 2.1 µs |
| BD (DAC reference) | 0.32 V | 0.642 V | about 1.6 µs, after an overshoot to 0.713 V |
| GATE (DAC gate line) | 0.02 V | 0.253 V | about 1.7 µs |
| X (DR) | 0.444 V | 0.420 V | |
| G | 0.777 V | 0.774 V | |

BP slews for 0.3 µs, because the PMOS diode's 2 µA charges the gates of every PMOS mirror. The tail, the pair's
gate bias and the DAC's reference feed all follow BP, and the DAC's gate line follows BD. The G preset lands
within 3 mV of its settled level, but the first stage is still starting when PRE ends, so X is 24 mV high, G falls
to 0.695 V and the loop pulls N1 29 mV off RSN. OUT then overshoots and decays with the output pole (R2 with 2 pF,
about 0.12 µs). A fixed precharge time cannot wait for this chain at every corner without lengthening the
wake-up at the others.

## Attempts

Each attempt was a copy of the cells, never committed. "Hand deck" is the copy of the wake run above with the
changed cell. The bench figures come from `signoff sim signoff/caelis.toml wake --corner tt,slow_cold` on the changed copy. Each
is the worst over codes 0, +15 and -15 and both rises of one run, and the range spans the runs that the wake rows
ask for at that corner (25 mV and 10 mV input, 25 °C and 105 °C, both VCM ends).

| # | Change | Hand deck, code 0 at tt, VDDA | Wake bench | Outcome |
|---|---|---|---|---|
| 1 | Precharge of eight timer legs (0.48 µs at tt) instead of six, so END waits for the bias | 1.08 µs, peak 305 mV | tt: 1.15 µs to 1.40 µs, against 1.30 µs to 1.47 µs | no better at the worst run; kept six legs |
| 2 | Stage2's load switch moved to the load's source, so no charge from the idle load node reaches G at END | 1.24 µs, peak 383 mV | not run | the kick on G reverses, since X is still high; dropped |
| 3 | BP start boost: while PRE is high, three more PMOS diode units and about 6 µA more sink pull BP down four times as fast to the same level | 0.73 µs, peak 302 mV | tt: 0.92 µs to 1.36 µs; slow_cold at 25 mV and 25 °C: 1.49 µs at both VCM ends, against 1.41 µs and 1.42 µs for the committed design at the same corner (its other slow_cold runs were stopped) | the codes ±15 runs are then set by the DAC's reference start, and slow_cold is slower; not kept |

A boost of the tail during PRE as well (three times the tail current) was also tried in the hand deck. It
overshot TAIL to 1.11 V and unbalanced the first stage at END, so OUT fell to 17 mV before settling. It was
dropped.

## Status

The best figure stays that of the committed design, missed. Reaching 1 µs at every corner needs the first stage
and the DAC's gate line started before END, for example a preset of the pair's gate bias and of the gate line,
or an END that waits for the bias rather than for a fixed RC. Either changes the plan and is left for later.
wakeup_stretch is a stretch row and gates nothing.
