# Off current

With EN low the macro must draw 300 nA or less from VDDA, IREF, RSP and RSN together at fast_hot (ff, 1.32 V,
105 °C). Everything that conducts while off is leakage, so the figure is set by the widths and lengths of the
devices that hold a voltage while off, and by the kit cells of the control logic. We hold it at every kind of fused
code (+15, −15, −0 and 0), because the logic leaks differently with each trim pin high or low.

## Rows

| Row | Conditions | Limit | Before | After |
|---|---|---|---|---|
| iq_off | nominal, VCM 0.95 V and VDDA, 25 mV | 300 nA | 251.8 nA | 212.6 nA |
| iq_off_mismatch | 20 samples, VCM = VDDA, 25 mV and 50 mV | 300 nA | | 223.7 nA |

Both are worst at code +15 and VCM = VDDA. Over the 20 samples the off current spans 207.6 nA to 223.7 nA at 25 mV
and 207.4 nA to 223.5 nA at 50 mV (σ 4.9 nA at both), worst at sample 15. The runs, all on the schematic with the
drawn core extracted:

- Before: `signoff sim signoff/caelis.toml supply --corner fast_hot --samples 0 -j 1` on commit cd1be5d.
- After: the same command on this netlist, and `signoff sim signoff/caelis.toml supply --corner fast_hot
  --samples 20 -j 1` for the mismatch row (40 sample runs, 707 CPU seconds).

The VCM = 0.95 V end draws less (205.8 nA after, 244.3 nA before, same runs), so the mismatch row runs at VCM =
VDDA alone.

## Budget by device

The budget is taken from an operating point of the supply deck with EN low, at fast_hot, VCM = VDDA and code +15.
For every MOS with a terminal on a pin it sums the terminal currents on that pin (the kit's PSP model reports
them as ide, ige, ise and ibe), and the sum agrees with the pin currents within 3 nA. The deck is the one that
`signoff sim` wrote for the supply bench, with the transient replaced by `op` and the prints; the operating point
gives the same total as the bench's transient (212.6 nA after, 251.8 nA before).

| Pin, block | Before, 25 mV | After, 25 mV | Before, 50 mV | After, 50 mV |
|---|---|---|---|---|
| VDDA, control logic (15 kit cells) | 129.0 nA | 129.0 nA | 129.0 nA | 129.0 nA |
| VDDA, bias | 25.9 nA | 9.5 nA | 25.9 nA | 9.5 nA |
| VDDA, stage2 | 20.4 nA | 5.1 nA | 23.9 nA | 5.1 nA |
| VDDA, DAC gate-line driver | 17.2 nA | 17.2 nA | 17.2 nA | 17.2 nA |
| VDDA, wake timer | 7.7 nA | 7.7 nA | 7.7 nA | 7.7 nA |
| VDDA, DAC reference | 3.5 nA | 3.5 nA | 3.5 nA | 3.5 nA |
| IREF, bias | 8.6 nA | 1.8 nA | 8.6 nA | 1.8 nA |
| RSP, through R1 into N1 | 22.8 nA | 26.4 nA | 31.7 nA | 27.8 nA |
| RSN, pair wells and stage2 | 13.8 nA | 9.5 nA | 9.9 nA | 7.9 nA |
| Pins, total | 251.8 nA | 212.6 nA | 260.4 nA | 212.5 nA |

The devices that moved:

| Device | Before | After | Change |
|---|---|---|---|
| bias xtl (tail source, through xswt) | 21.1 nA | 7.5 nA | xswt at 0.26 µm |
| bias IREF switch | 8.6 nA | 1.8 nA | two in series |
| bias xoffp (BP pull-up, through xswp) | 3.5 nA | 0.9 nA | xswp two in series |
| stage2 xld (load, into G through its switch) | 6.8 nA, 10.4 nA at 50 mV | 0.05 nA | G held at N1, near VDDA |
| stage2 xxf (X preset feed, through xxfsw) | 5.1 nA | 1.2 nA | xxfsw at 0.26 µm |
| stage2 xpr (RUN inverter) | 4.7 nA | 0.9 nA | xpr at 0.26 µm |
| stage2 xprhold (replica hold, from RSN) | 3.7 nA | 1.8 nA | replica sink switch two in series |
| stage2 xgoff (G off switch, from RSN) | 1.3 nA, 4.9 nA at 50 mV | on N1 now | G held at N1 |
| sense MS (drain current) | 11.6 nA, 20.5 nA at 50 mV | 6.8 nA at both | VSG = 0 while off |

Of the 26 nA to 28 nA that RSP sends through R1 into N1 after the change, MS carries 6.8 nA. The rest leaves N1
through G's off switch into stage2, whose G node sinks leakage to VSS, and through the pair's wells on IN_S.

## Other rows after the change

Holding G at N1 while off costs junction margin at turn-off. When EN falls, the source node of stage2's common
source (cs, above its RUN switch) is pulled 0.2105 V below VSS at tt, VCM 0.95 V, against 0.1901 V with G held at
RSN (step bench at tt on this netlist and on commit cd1be5d). A hand copy of the step deck with only xgoff moved
back to RSN gave 0.1893 V, so the off switch is the cause; lengthening the RUN inverter's PMOS is not (0.2107 V with
it back at 0.13 µm). The junction rows keep 0.08 V of margin.

Runs on this netlist, with the wake deck still at its 5 ns step (schematic with the drawn core extracted, `signoff sim signoff/caelis.toml BENCH --corner
CORNERS -j 1`):

| Row | Corners run | Worst | Where |
|---|---|---|---|
| wakeup | tt, fast_hot, slow_cold | 1.423 µs | slow_cold, VCM 0.95 V |
| wakeup_slow_hot | slow_cold at 105 °C | 1.630 µs | VCM 0.95 V |
| wakeup_low_input | tt, fast_hot, slow_cold | 1.591 µs | slow_cold, VCM = VDDA |
| junction_wake | tt, fast_hot, slow_cold | 0.2162 V | slow_cold, VCM 0.95 V |
| junction_step | tt, fast_hot | 0.2105 V | tt, VCM 0.95 V |
| function_typ | tt | 298.93 mV | VCM 0.95 V |
| gain_error | tt, fast_hot, slow_cold | −0.562 % | fast_hot, VCM 0.95 V |
| function_corners | tt, fast_hot, slow_cold | 595.55 mV | slow_cold, VCM 0.95 V |
| phase_margin | tt, fast_hot, slow_cold | 63.74° | fast_hot, VCM = VDDA, 50 mV |
| iq_on | tt | 37.38 µA | VCM 0.95 V |

The planted fault iref_switch_wrong_enable now puts both gates of the stacked IREF switch on ENA_N. With it
applied to a copy, the wake deck prints 99 µs at tt at both VCM ends, so the wakeup row still catches it.

The tail's smallest VSD over the gain sweep is 0.160 V at slow_cold, VCM = VDDA, with the tail switch at twice the
shortest length. The step and junction rows were not run at slow_cold, and the sequencing deck of the datasheet
was not rerun with G's off switch on N1.

## What is left

We did not reach 200 nA at code +15: 212.6 nA nominal and 223.7 nA over the samples. The control logic is 129 nA,
61 % of the total, about 9 nA for each of the fifteen kit cells whose output stage or inverter is off (the
smallest drive of each cell is in use already). Four inverters on TRIM3 to TRIM0 and four NOR3 cells make TP3 to
TP0, where the TN outputs use one AND3 each; a decode that shares one inverter of TRIM4 among the four TP cells
would take three cells, about 27 nA, out of the off current. That needs the RTL and the flow rerun and has not
been tried.

The DAC's gate-line driver leaks 17.2 nA through its 12u/0.13u follower stack with BD held low. A longer or
narrower pair of devices there moves the gate-line pole and the DAC loop's margin, so it was left as it is here.
