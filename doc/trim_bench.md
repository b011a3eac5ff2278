# Trim bench

The trim bench is a command bench (benches/trim.py) that runs once for every corner, mismatch sample and
common-mode point of the offset_trimmed rows. It finds the code that a tester would fuse at the trim condition, then
holds that code and measures the residual offset at the run's own corner. It uses the Python standard library only.
The production trim tool, which writes the code to fuse for each part, is not built yet.

## Search at the trim condition

The search must see the same mismatch sample at typical, whatever corner the run is for. We therefore build a
typical header from the run's own header:

- every model section is swapped to typical (mos_tt, res_typ, cap_typ, hbt_typ, dio_tt), and `_mismatch` is kept
  where the run has it,
- `.temp 25` and `.param vdd=1.2` replace the corner's values,
- the `.option seed` line is kept as it is.

The bench stops with an error if the header has no line for the lv MOS, resistor or capacitor section, the
temperature or the supply, or if it draws mismatch without a seed.

At that header, with the common mode at 1.1 V and 5 mV across the shunt, the bench looks for the code whose settled
OUT is nearest 60 mV. OUT rises with the code, so a binary search over -15 to +15 takes five operating points.
The codes on either side of the one it lands on are then simulated as well, and the nearest of the three is kept.
When two of them tie (OUT clipped at 0 V for every code, for example) the code that the search landed on is kept.
That is seven ngspice runs at most. Each code is applied as sign and magnitude on the trim pins.

| Code | TRIM4 | TRIM3 to TRIM0 |
|---|---|---|
| +5 | 0 | 0101 |
| -5 | 1 | 0101 |
| -15 | 1 | 1111 |

## Residual offset at the corner

With the code held, one more ngspice run at the original header reads OUT at 15 mV, 35 mV and 4 mV. The common
mode is the row's (SIGNOFF_VCM, where `vdd` means the corner's supply). The offset is read as in the offset deck,
from the slope G between the two upper points, and the 4 mV point is a plain DC check at the nominal gain.

| Figure | Definition | Unit |
|---|---|---|
| offset_trimmed_mv | Vout(15 mV)/G - 15 mV | mV |
| offset_4mv_mv | Vout(4 mV)/12 - 4 mV | mV |
| code | the held code | |

Every point is a DC operating point. If ngspice only converged through its transient fallback, a note is written to
the bench's log. The bench fails (non-zero exit, a message on stderr and no figures) on any ngspice error or
non-zero exit, on a value that is missing, repeated or not a finite number, on a shunt voltage that differs from the
requested one by more than 1 uV, and on an output that does not rise from 15 mV to 35 mV.

Each run leaves its decks and logs in its own folder (search-3.sp, corner.sp and so on).

## Same draw at every corner

The kit's lv MOS mismatch sections for every process corner include the same mismatch files, so a given seed should
draw the same deviations at typical and at the corners. We checked this with a small deck of two lv NMOS
(W = 2 um, L = 1 um), one lv PMOS of the same size and one rppd, run with `.option seed=7` at mos_tt_mismatch,
mos_ss_mismatch and mos_ff_mismatch (with the matching res and cap sections). The drawn parameters were identical
in all three runs.

| Device | delvto (V) | factuo |
|---|---|---|
| NMOS 1 | -1.81331e-05 | 1.00179 |
| NMOS 2 | 1.52953e-03 | 0.998529 |
| PMOS | 1.13418e-03 | 1.00032 |

The drawn W and L agreed as well. The slow run gave the same values again with the HBT, diode and bondpad lines, the
solver options, `.temp 0` and `.param vdd=1.08` added. With seed 8 the draw was different (delvto of NMOS 1 was
-2.55641e-03 V).

The draw follows the order of the instances in the netlist. The search decks and the corner deck are therefore
written by one function, and they differ only in the header, the shunt and common-mode values and the levels of the
trim sources.

## Tests

tests/test_trim.py holds the known-answer tests of the search, the pin coding, the offset arithmetic, the header
rewrite and the reading of ngspice output. The whole bench is also run as a subprocess against a stand-in for ngspice
(tests/cases/fake_ngspice.py). That stand-in models a front end with +2.2 mV of raw offset and a 0.86 mV step
proportional to absolute temperature. For it, the search must return code -3 and leave -0.38 mV at 25 C and
-1.072 mV at 105 C. The other cases replay garbled, truncated and failing ngspice logs, and the bench must exit
non-zero on each of them.

```
python3 -m pytest tests/test_trim.py
```
