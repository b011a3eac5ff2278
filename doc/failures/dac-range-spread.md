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
which left the worst of the 20 samples at 12.35 mV (range) and 0.974 mV (step). The spread itself is open. Larger
devices in the new leg and in the tail's own mirror chain would narrow it. This has not been tried yet.
