# Trim over temperature

The trim code is found once, at the trim condition (typical, VCM 1.1 V, VDDA 1.2 V, 25 °C), and held at every
corner. The input-referred LSB is the DAC's unit current over the pair's bulk transconductance. Under a PTAT tail the
pair's gm is nearly flat, so a PTAT DAC feed makes the held correction grow with absolute temperature, while a
mismatch offset does not. This note records how large that drift was, what the feed was changed to, and what the
new row offset_trimmed_extreme shows.

## Measurements before the change

The runs below are at commit cd1be5d, schematic with bdpair, nload and trimdac extracted.

DAC range (dac bench, `signoff sim signoff/caelis.toml dac --corner tt,slow_cold,fast_hot --at vcm=1.1`, samples 1
and 2; the tt row is over 20 samples):

| Corner | range_pos (mV) | range_neg (mV) | Against tt |
|---|---|---|---|
| tt | 12.71 to 13.11 | 13.05 to 13.37 | 1 |
| slow_cold | 12.27, 12.35 | 12.51, 12.58 | 0.94 |
| fast_hot | 15.56, 15.51 | 15.87, 15.91 | 1.20 |
| tt at 0 °C (`--corner tt --at temp=0`) | 12.08, 12.14 | 12.31, 12.35 | 0.93 |
| tt at 105 °C (`--corner tt --at temp=105`) | 15.77, 15.79 | 16.14, 16.16 | 1.21 |

Most of the drift is temperature, not process. The feed current into BD, from a deck of the bias cell alone with
an ideal PTAT IREF and BD held at 0.65 V, moved by 0.835 at slow_cold and 1.36 at fast_hot against tt.

Untrimmed offset at code 0 (offset bench, `signoff sim signoff/caelis.toml offset --corner tt,slow_cold,fast_hot
--samples 10 --at vcm=1.1,vdd`), a few of the ten samples:

| Sample | tt, 1.1 V | fast_hot, 1.1 V | fast_hot, VDDA | slow_cold, 1.1 V | slow_cold, VDDA |
|---|---|---|---|---|---|
| 2 | −2.081 | −1.712 | −1.767 | −2.447 | −2.430 |
| 7 | +1.335 | +1.314 | +1.314 | +1.148 | +1.156 |
| 8 | −1.864 | −1.325 | −1.371 | −2.254 | −2.241 |
| 10 | +0.195 | +0.261 | +0.247 | −0.050 | −0.039 |

The mismatch offset moves little. Over the ten samples it fits a shift of about +0.2 mV and a scale of about 0.83
at fast_hot, and a shift of about −0.27 mV and a scale of about 1.06 at slow_cold. The DAC range scaled by 1.20 and
0.94 instead, so a large code leaves a residual of the wrong sign at fast_hot.

## Change to the DAC feed

We kept the bias as it is (IREF mirrored into the tail and the DAC) and reshaped only the current fed into BD.
Five sixths of it is now the gate voltage of a long NMOS (1u/4u, W/L 0.25) across eight legs of rppd (about
400 kΩ), mirrored down by a quarter. The NMOS is biased by one PTAT unit from BP, which puts it close to its
zero-temperature point, so VGS/R stays within about 1 % over the corners in the bias-cell deck. The remaining sixth
is a small PTAT copy (2.5u/8u from BP), which tilts the sum towards the case of a flat input offset. The drawn
array, the reference loop and the switches are unchanged.

| Feed into BD (bias-cell deck) | tt 25 °C | tt 0 °C | tt 105 °C | slow_cold | fast_hot |
|---|---|---|---|---|---|
| PTAT, before | 285.5 nA | 0.911 | 1.285 | 0.835 | 1.360 |
| VGS over R plus a sixth PTAT, after | 284.1 nA | 0.982 | 1.058 | 0.952 | 1.091 |

The VGS over R alone, with a W/L of 1 or more, came out CTAT (0.84 or less at fast_hot), and with 1u/4u nearly
flat (0.999 to 1.012). A mix with about 30 % PTAT moved fast_hot to 1.13, closer to a flat input offset but further
from a mismatch offset, which shrinks at fast_hot. The sixth is between the two.

DAC range after the change (`signoff sim signoff/caelis.toml dac --corner tt,slow_cold,fast_hot --samples 2
--at vcm=1.1`, commit c0001d0 for slow_cold and fast_hot):

| Corner | range_pos (mV) | range_neg (mV) | max_step (mV) |
|---|---|---|---|
| slow_cold | 13.97, 13.25 | 14.20, 13.60 | 1.009, 0.941 |
| fast_hot | 12.45, 11.91 | 12.69, 12.20 | 0.888, 0.860 |

The tt runs of that command gave 12.36 mV and 12.67 mV for sample 2, and no value for sample 1, because the
operating point at code +7 did not converge. The netlist of that tt run was still the one before the new gain
resistors. Hints for the new feed's nodes in benches/enabled.spice fixed it (doc/failures/operating-point-from-scratch.md).

## Feed value at tt and the spread of the range

The 20-sample dac run at tt with the new feed (`signoff sim signoff/caelis.toml dac --corner tt --samples 20 --at
vcm=1.1`, commit de18200) moved the mean of range_pos only from 12.95 mV to 12.83 mV
against the PTAT feed on the same sample numbers (run at commit cd1be5d). Its spread grew from a sigma of 0.11 mV to
0.30 mV, so the worst of the 20 fell from 12.71 mV to 12.25 mV while the largest step rose from 0.941 mV to
0.966 mV. The cause is that the feed no longer shares the BP mirror's mismatch with the tail
(doc/failures/dac-range-spread.md).

We raised the feed at tt by 0.8 %, so that the worst range and the worst step of the 20 samples have the same margin
to their limits, as they had with the PTAT feed (5.9 % each). The eight rppd legs went from 96 µm to 95.2 µm and the
PTAT part from 2.5 µm to 2.52 µm wide, which scales both parts alike and keeps the temperature shape. In the
bias-cell deck the feed went from 284.1 nA to 286.4 nA at tt, with the same ratios over the corners to four digits
(0.982 at 0 °C, 1.058 at 105 °C, 0.952 at slow_cold, 1.091 at fast_hot).

The figures below are from commit 5939f1c, on the schematic with bdpair, nload and trimdac extracted.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| trim_range_pos | 12 mV or more | 12.35 mV | tt, VCM 1.1 V, sample 14 | `dac --corner tt --samples 20 --at vcm=1.1` |
| trim_range_neg | 12 mV or more | 12.59 mV | tt, VCM 1.1 V, sample 14 | same |
| trim_step | 1.0 mV or less | 0.974 mV | tt, VCM 1.1 V, sample 12 | same |
| trim_monotonic | 0 mV or more | 0.785 mV | tt, VCM 1.1 V, sample 18 | same |
| trim_monotonic | 0 mV or more | 0.711 mV | fast_hot, VCM 0.95 V, sample 19 | `dac --corner slow_cold,fast_hot --samples 20 --at vcm=0.95,vdd` |
| offset_trimmed | ±3 mV | −0.767 mV | fast_hot, VCM = VDDA, sample 20 | `trim --corner tt,slow_cold,fast_hot --samples 20 --at vcm=0.95,vdd` |
| offset_4mv | ±3 mV | −0.730 mV | slow_cold, VCM 0.95 V, sample 1 | same |
| offset_trimmed_stretch | ±0.5 mV | −0.416 mV | tt, VCM 1.1 V, sample 1 | `trim --corner tt --samples 20 --at vcm=1.1` |
| wakeup | 2 µs | 1.32 µs | slow_cold, VCM = VDDA | `wake --corner slow_cold` |
| junction_wake | 0.3 V | 0.208 V | slow_cold, VCM 0.95 V | same |
| wakeup_slow_hot | 2 µs | 1.62 µs | slow_cold at 105 °C, VCM 0.95 V | same |
| wakeup_low_input | 2 µs | 1.57 µs | slow_cold, 10 mV, VCM = VDDA | same |

Each run is `signoff sim signoff/caelis.toml` followed by the bench and options shown, with -j 2. Every run of
these gave its figures, 20 of 20 at tt and 80 of 80 at slow_cold and fast_hot for the dac bench. The offset_trimmed
row was −1.81 mV at worst (fast_hot, VCM = VDDA, sample 20) in the sign-off run at commit 61a3bad, with the PTAT
feed. The netlist has changed since in more than the feed, so the two are not compared sample for sample. Over the 20
samples at tt, range_pos has a mean of 12.93 mV and a sigma of 0.30 mV, and the largest step a mean of 0.917 mV
and a sigma of 0.028 mV. Taken as normal, the worst of 200 parts would sit near 12.1 mV and 0.99 mV. Both are inside
their limits, but the range keeps far less margin than with the PTAT feed (12.45 mV and 0.982 mV over 200 samples
in the Monte Carlo record). This is an estimate, not a run.

The wake-up at slow_cold was 1.41 µs in the sign-off run at commit 61a3bad and is 1.32 µs here, with the junctions
unchanged at 0.208 V. The feed at slow_cold is now 0.95 of its tt value rather than 0.84, so the DAC's reference
charges faster. That reading was not checked with a run of the PTAT feed on the same netlist.

`make mc-trim MC_TRIM_SAMPLES=2 MC_RECORD=<scratch copy>` ran through and wrote its section (two samples at fast_hot,
VCM = VDDA, 0.005 mV worst). The 200-sample run has not been made with the retuned feed.

Other benches after the change (`signoff sim signoff/caelis.toml supply dacstab --corner fast_hot,slow_cold
--samples 0`, after the merge of the gain resistors): off current 255.4 nA at fast_hot, VCM = VDDA (300 nA limit),
enabled current 52.6 µA at most, and the DAC loop's phase margin 65.8° at least (55° limit).

## Larger devices in the feed

Most of the wider spread came from the new leg's PMOS diode and its quarter mirror, 10u/1u units in weak inversion
at about 1 µA, and from the tail's own mirror chain, which the PTAT feed used to share
(the failure note DAC range spread from the flat feed gives the contribution of each group). We kept every device's W/L and made the
leg's devices larger:

| Device | Before | After | Gate area |
|---|---|---|---|
| feed's PMOS diode (xztcdiode) | 10u/1u | 20u/2u | 10 µm² to 40 µm² |
| quarter mirror (xztcm) | four 10u/1u in series | two 10u/2u in series | 40 µm² |
| reference NMOS (xztcref) | 1u/4u | 2u/8u | 4 µm² to 16 µm² |
| its bias unit from BP (xztcfeed) | 10u/1u | 20u/2u | 10 µm² to 40 µm² |

The mirror was first built from four diode units in series (160 µm²). BD then settled 0.33 µs later at ss, 1.08 V
and 105 °C in the bias-cell deck (EN to 99 % of the feed, 0.52 µs against 0.20 µs), because the leg's 1 µA
discharges ztc_diode at turn-on. In the wake bench at slow_cold that version took 1.48 µs (VCM = VDDA) and 1.89 µs
at 105 °C (wakeup_slow_hot, 2 µs limit), against 1.32 µs and 1.62 µs before. With two half-width units the feed's
start-up in the bias-cell deck is 0.19 µs. The wake bench still gives 1.42 µs at slow_cold and VCM = VDDA, 0.10 µs
more than before, while the other cases are within 0.03 µs of their earlier figures. What adds the 0.10 µs was not
looked into. BP carries 30 µm² more gate, against about 350 µm² already on
it.

In the bias-cell deck (ideal PTAT IREF, BD at 0.65 V, no mismatch) the feed is 287.7 nA at tt, against 286.4 nA
before, and over the corners against tt:

| Feed into BD | tt 0 °C | tt 105 °C | slow_cold | fast_hot |
|---|---|---|---|---|
| before | 0.982 | 1.058 | 0.952 | 1.091 |
| larger devices | 0.985 | 1.052 | 0.943 | 1.099 |

The longer reference NMOS moves its zero-temperature point a little, so the sum leans slightly more PTAT at the
process corners. With mismatch (tt, 60 seeds) the sigma of the feed over the tail current fell from 2.42 % to
1.68 %.

The figures below are on the schematic with bdpair, nload and trimdac extracted, at the commit of this change. Each
run is `signoff sim signoff/caelis.toml` followed by the bench and options shown, with -j 1.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| trim_range_pos | 12 mV or more | 12.45 mV | tt, VCM 1.1 V, sample 19 | `dac --corner tt --samples 20 --at vcm=1.1` |
| trim_range_neg | 12 mV or more | 12.79 mV | tt, VCM 1.1 V, sample 19 | same |
| trim_step | 1.0 mV or less | 0.954 mV | tt, VCM 1.1 V, sample 7 | same |
| trim_monotonic | 0 mV or more | 0.792 mV | tt, VCM 1.1 V, sample 14 | same |
| offset_trimmed_extreme | ±3 mV | +0.887 mV | fast_hot, VCM 0.95 V, +10 mV part | `trim --corner tt,slow_cold,fast_hot --samples 0` |
| wakeup | 2 µs | 1.42 µs | slow_cold, VCM = VDDA | `wake --corner slow_cold` |
| junction_wake | 0.3 V | 0.208 V | slow_cold, VCM 0.95 V | same |
| wakeup_slow_hot | 2 µs | 1.62 µs | slow_cold at 105 °C, VCM 0.95 V | same |
| wakeup_low_input | 2 µs | 1.60 µs | slow_cold, 10 mV, VCM = VDDA | same |

Over the 20 samples range_pos has a mean of 12.99 mV and a sigma of 0.287 mV, and the largest step a mean of
0.912 mV and a sigma of 0.023 mV (0.30 mV and 0.028 mV before). The range's sigma did not follow the 30 % drop of
the feed-to-tail sigma. A sigma from 20 samples is only good to about ±16 %, and the four-unit version gave 0.264 mV
on the same command, so the two cannot be told apart at this sample count. The goal of about 0.15 mV is not reached.
The tail's mirror chain, about 1.4 % of the remaining 1.68 %, is shared with vgen, stage2 and dacref and was not
changed.

The mean of range_pos moved by +0.4 % (12.99 mV against 12.93 mV), with the feed at tt. The range keeps 3.7 % to its
limit and the step 4.6 %. A feed 0.44 % higher would give both about 4.2 %, which is less than the spread of the
worst of 20 samples, so the feed was not retuned.

## Parts at the ends of the trim range

The row offset_trimmed_extreme adds +10 mV or −10 mV in series with RSN on the fixture side (vinject in
benches/sources.spice). The search at the trim condition then lands at code −11 or +12, the code is held, and the
residual is read at every corner and both ends of VCM, counting the injected source as the part's own offset.
The run is `signoff sim signoff/caelis.toml trim --corner tt,slow_cold,fast_hot --samples 0` (no mismatch).

| Corner, VCM | +10 mV before | −10 mV before | +10 mV after | −10 mV after | +10 mV retuned | −10 mV retuned |
|---|---|---|---|---|---|---|
| tt, 0.95 V | +0.582 | −0.703 | +0.686 | +0.027 | +0.611 | −0.731 |
| tt, VDDA | +0.044 | −0.143 | +0.153 | +0.633 | +0.074 | −0.173 |
| slow_cold, 0.95 V | +1.033 | −1.532 | −0.092 | +0.460 | −0.171 | −0.347 |
| slow_cold, VDDA | +0.696 | −1.218 | −0.469 | +0.851 | −0.551 | +0.012 |
| fast_hot, 0.95 V | −1.242 | +1.273 | +1.069 | −0.185 | +0.998 | −0.912 |
| fast_hot, VDDA | −1.962 | +2.033 | +0.490 | +0.474 | +0.414 | −0.303 |

Residuals are in mV. Before the change the codes were −11 and +11 at commit cd1be5d with the bench changes applied,
and the worst was +2.03 mV. After it (commit c0001d0) the worst is +1.07 mV, within the goal of ±1.5 mV. With the
feed retuned at tt (commit 5939f1c, the same run with `--samples 20 --at vcm=0.95,vdd`, whose runs without mismatch
are these) both parts land at code −11 and +11, and the worst is +1.00 mV at fast_hot, VCM 0.95 V. With the larger
devices in the feed (same command as the first, at the commit of that change) the codes are again −11 and +11, and
the worst is +0.887 mV at fast_hot, VCM 0.95 V (+0.570, +0.031, −0.105, −0.482, +0.887 and +0.297 mV for the
+10 mV part, −0.691, −0.130, −0.413, −0.056, −0.804 and −0.188 mV for the −10 mV part, in the order of the table).
