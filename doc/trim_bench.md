# Trim bench and production trim

The trim bench is a command bench (benches/trim.py) that runs once for every corner, mismatch sample and
common-mode point of the offset_trimmed rows. It finds the code that a tester would fuse at the trim condition, then
holds that code and measures the residual offset at the run's own corner. The production trim tool
(tools/production_trim.py) runs the same search on each part and writes the codes to fuse. The search, the header
rewrite and the reading of ngspice output are kept in one module, benches/trimsearch.py, which both import. Both
use the Python standard library only.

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

## Production trim

A part is one mismatch sample of the transistor netlist that the sign-off simulates, so part N carries exactly the
draw of sample N of the offset_trimmed rows. For each part the tool searches the code at the trim condition (typical,
25 C, 1.2 V, 1.1 V common mode, 5 mV across the shunt, OUT nearest 60 mV) as described above, on that part's own
header and netlist and in a folder of its own. The tie rule and the failure checks are the bench's.

### Headers and netlists of the parts

The parts come from a run of the trim bench at tt:

```
signoff sim signoff/caelis.toml trim --corner tt --samples 20 --at vcm=1.1 -j 2 --out build/trim/signoff
```

We read from that run's folders how it numbers its runs and seeds:

- every run has its own folder under build/trim/signoff/spec/trim, named tt_vcm_1.1_sample_N for N = 1 to 20,
- the first line of the folder's header.spice is the title `* tt vcm=1.1 sample N`, and its `.option` line sets
  `seed=N`,
- cells.spice in the same folder is the netlist that the bench received as SIGNOFF_NETLIST (its search decks
  include it). It holds bdpair, nload and trimdac as extracted by Magic and the schematics of the other cells.

A run at slow_cold with `--samples 2` and the rows' own common-mode points (0.95 V, 1.1 V and vdd) also gave
`seed=N` for sample N at every point, the same cells.spice byte for byte, and the same search logs as the tt run
(code -1 gives OUT 64.072 mV for sample 2 in both). The sample number therefore names the same draw at both corners
and at every common-mode point that we ran. fast_hot and a full `signoff run` were not run for this, and the next
section shows that the kit draws the same mismatch at every process corner for a given seed.

The tool takes part N from the run whose header title ends in `sample N`, never from the folder's name. Two runs of
one sample are an error, because the part would be ambiguous, and a part without a run gets no code.

Command benches run with SPICE_USERINIT_DIR set to the spice folder of the run (build/trim/signoff/spice), whose
.spiceinit loads the kit's OSDI models. We saw this in the environment that a command bench receives, with a scratch
configuration under build/ whose bench wrote `env` into its run folder. The tool sets the same variable for its own
ngspice runs and stops if that .spiceinit is missing. Without it ngspice reads psp103va as an unknown model type and
every search fails.

### Fuse file

`make trim` runs the signoff command above and then the tool:

```
python3 tools/production_trim.py --signoff build/trim/signoff --parts 20 --work build/trim/parts \
    --output build/trim/fuses.csv -j 2
```

JOBS sets `-j` for both (`make trim JOBS=2`; the default is 8). Each part's decks and logs stay in
build/trim/parts/part_N. The fuse file is a CSV with one header line and one row a part.

| Column | Content |
|---|---|
| part | part number, which is the mismatch sample of the same number |
| code | the code to fuse, -15 to +15 |
| TRIM4 | sign pin, 1 for a negative code |
| TRIM3 to TRIM0 | magnitude, TRIM3 the most significant bit (1 is high) |
| out_mv | OUT at that code at the trim condition, in mV |

The file is written only when every part has a code, so that a tester never reads a partial one. A part whose
search fails is listed on stderr, no file is written (an old one is removed first), and the tool and `make trim`
exit non-zero. `make trim` also fails when the signoff run fails, after the tool has run. A best code that leaves
OUT more than 12 mV from 60 mV (a clipped output) is noted on stderr and still written.

### Codes of the 20 samples

These codes come from one `make trim JOBS=2` at commit 9ba1ad4, on the schematic of the logic and the analog cells
with bdpair, nload and trimdac extracted (capacitance only), at the trim condition.

| Part | Code | TRIM4 | TRIM3 | TRIM2 | TRIM1 | TRIM0 | OUT (mV) |
|---|---|---|---|---|---|---|---|
| 1 | 0 | 0 | 0 | 0 | 0 | 0 | 60.626 |
| 2 | -1 | 1 | 0 | 0 | 0 | 1 | 64.072 |
| 3 | +3 | 0 | 0 | 0 | 1 | 1 | 60.526 |
| 4 | -1 | 1 | 0 | 0 | 0 | 1 | 58.160 |
| 5 | -1 | 1 | 0 | 0 | 0 | 1 | 55.126 |
| 6 | 0 | 0 | 0 | 0 | 0 | 0 | 55.403 |
| 7 | 0 | 0 | 0 | 0 | 0 | 0 | 61.868 |
| 8 | -2 | 1 | 0 | 0 | 1 | 0 | 64.467 |
| 9 | 0 | 0 | 0 | 0 | 0 | 0 | 55.612 |
| 10 | +4 | 0 | 0 | 1 | 0 | 0 | 62.985 |
| 11 | 0 | 0 | 0 | 0 | 0 | 0 | 60.195 |
| 12 | -2 | 1 | 0 | 0 | 1 | 0 | 61.224 |
| 13 | +2 | 0 | 0 | 0 | 1 | 0 | 59.286 |
| 14 | -2 | 1 | 0 | 0 | 1 | 0 | 55.104 |
| 15 | -2 | 1 | 0 | 0 | 1 | 0 | 55.334 |
| 16 | 0 | 0 | 0 | 0 | 0 | 0 | 60.785 |
| 17 | +2 | 0 | 0 | 0 | 1 | 0 | 62.898 |
| 18 | -1 | 1 | 0 | 0 | 0 | 1 | 62.250 |
| 19 | +1 | 0 | 0 | 0 | 0 | 1 | 61.274 |
| 20 | -1 | 1 | 0 | 0 | 0 | 1 | 63.124 |

The codes run from -2 to +4, and OUT at the fused code lies between 55.104 mV and 64.467 mV, at most 4.90 mV
from 60 mV. Every code and every OUT equals what the bench's own search found for the same sample in
the same signoff run. The tool needed 5 or 6 ngspice runs a part, 110 in all, and no part was noted. The target took
2 min 57 s on two cores, of which 69 s were the tool.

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
rewrite, the reading of ngspice output and the fuse rows. The search cases include ties, an output clipped at 0 V
for every code (code +15 is kept), one at the 1.2 V rail for every code (-15 is kept), the ends of the range, and
a sweep of raw offsets from -30 mV to +30 mV in which the search must land as near 60 mV as the best of all 31
codes.

The bench and the tool are also run as subprocesses against a stand-in for ngspice (tests/cases/fake_ngspice.py).
That stand-in models a front end with +2.2 mV of raw offset and a 0.86 mV step proportional to absolute temperature,
its output held between 0 V and 1.2 V. For it, the bench's search must return code -3 and leave -0.38 mV at 25 C
and -1.072 mV at 105 C.

The tool runs on a stand-in signoff run (tests/cases/trim_signoff) of four samples, to which FAKE_NGSPICE_OFFSETS
gives other raw offsets by seed. The fuse file must read exactly as follows.

| Part | Raw offset (mV) | Code | OUT (mV) |
|---|---|---|---|
| 1 | +2.2 | -3 | 55.440 |
| 2 | +20 | -15 | 145.200 |
| 3 | -30 | +15 | 0.000 |
| 4 | +200 | -15 | 1200.000 |

The other cases replay garbled, truncated and failing ngspice logs (no value, a non-number, nan, a truncated log,
an ngspice error, a non-zero exit), a run folder without the .spiceinit, two runs of one sample, a header without a
sample, a missing sample and an empty netlist. The bench and the tool must exit non-zero on each of them, and the
tool must leave no fuse file.

```
python3 -m pytest tests/test_trim.py
```
