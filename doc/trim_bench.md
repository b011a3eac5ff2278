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

Values are read from ngspice's stdout alone. Its gmin-stepping notes go to stderr, and with both streams in one pipe
a note once landed inside a printed line (`vNote: Starting dynamic gmin stepping`, then `sense_2 = ...`), so that
the run gave no value. Each run leaves its decks and logs in its own folder (search-3.sp, corner.sp and so on), and
a log holds stdout followed by stderr under a line `* ngspice stderr`.

## Production trim

A part is one mismatch sample of the transistor netlist that the sign-off simulates, so part N carries exactly the
draw of sample N of the offset_trimmed rows. For each part the tool searches the code at the trim condition (typical,
25 C, 1.2 V, 1.1 V common mode, 5 mV across the shunt, OUT nearest 60 mV) as described above, on that part's own
header and netlist and in a folder of its own. The tie rule and the failure checks are the bench's.

### Headers and netlists of the parts

The parts come from the sign-off's own runs of the trim bench at the trim condition (the offset_trimmed_stretch
row, tt, VCM 1.1 V, 20 samples), which `make test` leaves in build/signoff/caelis just before `make trim`:

```
python3 tools/production_trim.py --signoff build/signoff/caelis --condition "tt vcm=1.1" --parts 20 \
    --work build/trim/parts --output build/trim/fuses.csv -j 8
```

With `--condition`, only the runs whose header title is exactly `* tt vcm=1.1 sample N` are parts, and the other
corners and common-mode points of the same run folder are skipped. The bench's search decks and logs are in each run
folder. For each code the tool builds its deck as before and, when the run folder holds a deck of exactly the same
text and a log that ends in `* ngspice exit code 0`, reads OUT from that log instead of running ngspice again. A deck
that differs, or a log without that line, is simulated in the part's own folder, and a log with another exit code
fails the part. In `make test` the search therefore runs once for each part, inside the sign-off, and the tool only
adds a missing neighbour.

On the runs of `signoff sim signoff/caelis.toml trim --corner tt,slow_cold,fast_hot --samples 3` (commit 9c1d761),
every search deck of the three parts at tt, VCM 1.1 V, was rebuilt by the tool word for word and read back from its
log. The only deck left to run was code −1 of part 3, the neighbour below a code that the search kept beside its
landing code.

We read from that run's folders how it numbers its runs and seeds:

- every run has its own folder under build/signoff/caelis/spec/trim, named tt_vcm_1.1_sample_N for N = 1 to 20,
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

Command benches run with SPICE_USERINIT_DIR set to the spice folder of the run (build/signoff/caelis/spice), whose
.spiceinit loads the kit's OSDI models. We saw this in the environment that a command bench receives, with a scratch
configuration under build/ whose bench wrote `env` into its run folder. The tool sets the same variable for its own
ngspice runs and stops if that .spiceinit is missing. Without it ngspice reads psp103va as an unknown model type and
every search fails.

### Fuse file

`make trim` removes build/trim/fuses.csv and runs the tool as above. It stops at once when build/signoff/caelis
holds no run of the trim bench, so `make signoff` must come first (`make test` runs both in that order), and
TRIM_RUN points it at another run folder. JOBS sets `-j` (the default is 8). Each part's decks and logs stay in
build/trim/parts/part_N. The fuse file is a CSV with one header line and one row a part, rejected parts included, so
that the test floor sees every part.

| Column | Content |
|---|---|
| part | part number, which is the mismatch sample of the same number |
| code | the code found, -15 to +15 |
| TRIM4 | sign pin, 1 for a negative code |
| TRIM3 to TRIM0 | magnitude, TRIM3 the most significant bit (1 is high) |
| out_mv | OUT at that code at the trim condition, in mV |
| residual_mv | input-referred residual (OUT - 60 mV)/12, in mV |
| result | `fuse`, or `reject` for a part that must be binned |
| reason | empty for `fuse`, otherwise one or more of the reasons below, separated by `; ` |

A part is rejected for each of these reasons that holds at its code:

| Reason | Condition |
|---|---|
| residual too large | the residual is more than half the largest step that the trim_step row allows (0.5 mV for its 1.0 mV) |
| output clipped | OUT is 6 mV or less, or 594 mV or more (within 1 % of either end of the specification's 0 to 0.6 V output range) |
| output flat | OUT rises by less than 1.2 mV (0.1 mV input-referred) from the code below to the code above |

The nearest code leaves at most half a step of residual when the DAC is monotonic. A larger residual therefore means
a broken DAC or an offset beyond the trim range, and a part exactly at 0.5 mV is still fused. The limit is read
from the trim_step row of the locked limits, and the tool stops before any run if that row has no maximum in mV.
The residual also carries the gain error at 5 mV (0.075 mV at the 1.5 % of the gain_error row), so a part whose
step and gain are both at their limits can be rejected although each row is met.

The flat test needs OUT at both neighbours of the code (one at -15 and +15). The search has measured them unless it
kept a code beside the one it landed on, and the tool then runs the missing neighbour, which is an eighth run at
most. A working DAC moves OUT by about 20 mV over those two steps and a clipped output by microvolts, so the
1.2 mV threshold sits well between them.

The tool exits non-zero when any part is rejected, after writing the file with every row, and names each rejected
part with its reasons on stderr (`production_trim: part 2 rejected: residual too large`). A part
whose search fails (no code, an ngspice error, a missing run) is listed on stderr, and no file is written at all.
The old file has already been removed, so a tester never reads a partial or stale one. `make trim` prints the file
whenever there is one and fails whenever the tool does.

### Codes of the 20 samples

These rows come from the `make trim` step of one `make test` at commit 61a3bad, on the schematic of the logic and the
analog cells with bdpair, nload and trimdac extracted (capacitance only), at the trim condition. The logic is the
routed netlist of the smallest-drive cells, instanced last in the top cell, so the draws differ from those of
earlier records that had the logic instanced second.

| Part | Code | TRIM4 | TRIM3 | TRIM2 | TRIM1 | TRIM0 | OUT (mV) | Residual (mV) | Result |
|---|---|---|---|---|---|---|---|---|---|
| 1 | +1 | 0 | 0 | 0 | 0 | 1 | 62.850 | 0.238 | fuse |
| 2 | +2 | 0 | 0 | 0 | 1 | 0 | 56.455 | -0.295 | fuse |
| 3 | 0 | 0 | 0 | 0 | 0 | 0 | 55.475 | -0.377 | fuse |
| 4 | -1 | 1 | 0 | 0 | 0 | 1 | 55.556 | -0.370 | fuse |
| 5 | +2 | 0 | 0 | 0 | 1 | 0 | 57.750 | -0.188 | fuse |
| 6 | +2 | 0 | 0 | 0 | 1 | 0 | 62.802 | 0.234 | fuse |
| 7 | -1 | 1 | 0 | 0 | 0 | 1 | 64.986 | 0.416 | fuse |
| 8 | +2 | 0 | 0 | 0 | 1 | 0 | 57.904 | -0.175 | fuse |
| 9 | +1 | 0 | 0 | 0 | 0 | 1 | 57.236 | -0.230 | fuse |
| 10 | 0 | 0 | 0 | 0 | 0 | 0 | 61.940 | 0.162 | fuse |
| 11 | -3 | 1 | 0 | 0 | 1 | 1 | 55.652 | -0.362 | fuse |
| 12 | 0 | 0 | 0 | 0 | 0 | 0 | 55.512 | -0.374 | fuse |
| 13 | +3 | 0 | 0 | 0 | 1 | 1 | 57.590 | -0.201 | fuse |
| 14 | +1 | 0 | 0 | 0 | 0 | 1 | 60.027 | 0.002 | fuse |
| 15 | -2 | 1 | 0 | 0 | 1 | 0 | 60.598 | 0.050 | fuse |
| 16 | 0 | 0 | 0 | 0 | 0 | 0 | 60.925 | 0.077 | fuse |
| 17 | +1 | 0 | 0 | 0 | 0 | 1 | 55.464 | -0.378 | fuse |
| 18 | 0 | 0 | 0 | 0 | 0 | 0 | 61.683 | 0.140 | fuse |
| 19 | +2 | 0 | 0 | 0 | 1 | 0 | 63.942 | 0.329 | fuse |
| 20 | -5 | 1 | 0 | 1 | 0 | 1 | 55.324 | -0.390 | fuse |

Every part reads `fuse` and the tool exited 0. The codes run from -5 to +3, and the largest residual is
0.416 mV (part 7, 0.084 mV inside the limit). The same signoff run met offset_trimmed,
offset_trimmed_stretch and offset_4mv at every sample.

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
gives other raw offsets by seed. The fuse file must read exactly as follows, and the tool must exit non-zero and
name parts 2 to 4 on stderr.

| Part | Raw offset (mV) | Code | OUT (mV) | Residual (mV) | Result | Reason |
|---|---|---|---|---|---|---|
| 1 | +2.2 | -3 | 55.440 | -0.380 | fuse | |
| 2 | +20 | -15 | 145.200 | 7.100 | reject | residual too large |
| 3 | -30 | +15 | 0.000 | -5.000 | reject | residual too large; output clipped; output flat |
| 4 | +200 | -15 | 1200.000 | 95.000 | reject | residual too large; output clipped; output flat |

With raw offsets of +5, -7 and +0.4 mV for parts 2 to 4 every part reads `fuse` and the tool exits 0. At -7 mV
the search keeps code +8 below its landing code +9, and the tool must then run code +7 as well. FAKE_NGSPICE_STEP
sets the stand-in's step to exactly the 1.0 mV limit for the case at the limit:

| Part | Raw offset (mV) | Code | Residual (mV) | Result |
|---|---|---|---|---|
| 1 | +0.5 | -1 | -0.500 | fuse |
| 2 | +15.5 | -15 | 0.500 | fuse |
| 3 | +15.51 | -15 | 0.510 | reject |
| 4 | -15.5 | +15 | -0.500 | fuse |

The reject rule is also checked on its own, at and just past each threshold, and the limit must come from exactly
one trim_step row with a positive maximum in mV. With FAKE_NGSPICE_NOTES set, the stand-in splits every printed vsense
line with two notes on stderr, and the bench and the tool must still read every value.

The other cases replay garbled, truncated and failing ngspice logs (no value, a non-number, nan, a truncated log,
an ngspice error, a non-zero exit), a run folder without the .spiceinit, two runs of one sample, a header without a
sample, a missing sample, an empty netlist and a limits file without a trim_step row. The bench and the tool must
exit non-zero on each of them, and the tool must leave no fuse file, not even an old one.

```
python3 -m pytest tests/test_trim.py
```
