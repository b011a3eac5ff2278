# DAC range spread from the flat feed

After the DAC feed was made mostly VGS/R, the 20-sample dac run at tt (`signoff sim signoff/caelis.toml dac
--corner tt --samples 20 --at vcm=1.1`) gave a sigma of 0.30 mV on trim_range_pos, against 0.11 mV on the same
sample numbers with the PTAT feed. The worst of the 20 fell from 12.71 mV to 12.25 mV.

The input-referred LSB is the feed current over the pair's bulk gm, and that gm follows the tail current. With the
PTAT feed, the feed and the tail were both mirrored from BP, so the mismatch of the BP diode and of the mirrors in
front of it moved both alike and cancelled in the LSB. The VGS over R hardly follows its PTAT bias, so that mismatch
now reaches the LSB, together with the reference NMOS and the quarter mirror of the new leg. In a deck of the bias
cell alone (ideal 1 µA IREF, BD held at 0.65 V, TAIL at 0.9 V, tt with mismatch, 60 seeds), the feed over the tail
current has a sigma of 2.43 %, against 0.97 % with the PTAT feed.

Fix so far: the feed's value at tt was raised by 0.8 % to centre the range between the range and step limits,
which left the worst of the 20 samples at 12.35 mV (range) and 0.974 mV (step).

## Where the spread comes from

We ran the same bias-cell deck with the kit's mismatch switched off (mm_ok=0) on every device but one group, on the
same 60 seeds (tt, 25 °C). The sigma of the feed over the tail current for each group alone:

| Group | Devices | Before | First variant below | Kept change |
|---|---|---|---|---|
| all | every device | 2.42 % (2.35 % over 120 seeds) | 1.56 % (1.67 % over 120 seeds) | 1.68 % |
| IREF diode and its sink | xdn, xsnk | 1.10 % | 1.10 % | 1.10 % |
| BP diode | xdp | 0.72 % | 0.72 % | 0.72 % |
| tail | xtl, xswt | 0.52 % | 0.52 % | 0.52 % |
| feed's PMOS diode | xztcdiode | 1.30 % | 0.70 % | 0.70 % |
| quarter mirror | xztcm | 0.61 % | 0.33 % | 0.62 % |
| reference NMOS and follower | xztcref, xztcfollow | 0.40 % | 0.21 % | 0.21 % |
| bias of the reference NMOS | xztcfeed | 0.30 % | 0.17 % | 0.17 % |
| PTAT part | xbd1 | 0.17 % | 0.17 % | 0.17 % |
| enable switches | every switch | 0.18 % | | |
| rppd legs | xztcr1 to xztcr8 | 0.10 % | | |

The feed's PMOS diode and the quarter mirror were the largest part of the new leg. Both run in weak inversion at
about 1 µA with 10 µm² each. The first three rows are the tail's own mirror chain, which the PTAT feed shared and
which now reaches the LSB almost in full (0.63 % of it shows in the feed and 1.74 % in the tail for the first row).

## What was tried

- Same W/L at four times the area for the feed's diode and the quarter mirror (20u/2u), the reference NMOS (2u/8u)
  and its bias unit (20u/2u). The ratio's sigma fell from 2.35 % to 1.67 % over 120 seeds, and the feed's ratios
  against tt moved to 0.984 at 0 °C, 1.055 at 105 °C, 0.943 at slow_cold and 1.102 at fast_hot (from 0.982, 1.058,
  0.952 and 1.091). The 20-sample dac run at tt (`signoff sim signoff/caelis.toml dac --corner tt --samples 20 --at
  vcm=1.1`) gave a sigma of 0.264 mV on range_pos. The five gates on ztc_diode (200 µm²) slowed the wake-up at
  slow_cold from 1.32 µs to 1.48 µs, and at slow_cold and 105 °C from 1.62 µs to 1.89 µs (`signoff sim
  signoff/caelis.toml wake --corner slow_cold`), which left 0.11 µs to the 2 µs limit.
- Longer units instead for the diode and the mirror (10u/4u, W/L 2.5, the same gate area), with the other two as
  above. The two groups fell further (0.45 % and 0.22 %), but the whole ratio came to 1.70 % over 60 seeds against
  1.56 % for the first variant on the same seeds. Within the spread of 60 seeds it is no better, and the gate area on
  ztc_diode is the same.
- Only the diode and the mirror upsized (20u/2u). The ratio came to 1.81 % over 120 seeds, with the feed's ratios
  over the corners closest to before (0.957 at slow_cold, 1.083 at fast_hot).
- On top of the first variant, the IREF diode and its sink each as two series devices of four times the area at
  the same W/L. The first row fell only to 0.82 %, and the tail current dropped by 6 % (10.86 µA against 11.59 µA),
  because a stack does not copy a single device of the same W/L. It was not kept.
- The first variant with the quarter made of two 10u/2u units in series rather than four diode units, so ztc_diode
  carries 80 µm² of gate. The ratio's sigma is 1.68 % over 60 seeds, and the feed starts up as fast as before in the
  bias-cell deck. This is the change that was kept (its figures are in the note Trim over temperature, section Larger devices in the feed).

The 20-sample dac run at tt with the kept change (same command) gave a sigma of 0.287 mV on range_pos, against
0.301 mV before, with the mean 0.4 % higher (12.99 mV against 12.93 mV). A sigma from 20 samples is only good to
about ±16 %, so none of these runs can be told apart from the others. The worst of the 20 is 12.45 mV for the range
and 0.954 mV for the step.

## What is left

The tail chain (xdn against xsnk, xdp against xtl) now sets most of the ratio's sigma, about 1.4 % of the 1.68 %.
Its units are shared with vgen, stage2 and dacref through BN and BP, so they cannot be made larger at the same W/L
and L without changing every mirror on those lines. The range's sigma therefore stays well above the 0.11 mV of the PTAT
feed.
