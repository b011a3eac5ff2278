# CI cost

CI must finish in under 30 minutes on 8 cores and under 180 CPU minutes. The sign-off of caelis alone took 1309 s on
8 cores, about 175 CPU minutes, before the iq_off_mismatch row was added. `.ci/run` now prints its CPU time (user
and system time of every child it waited for) and its wall time at the end, failures too.

Every ngspice run of a bench costs about 2 ms of device evaluation per Newton iteration, with the kit's PSP models
taking nine tenths of it, so the cost of a run is set by its number of time points. We cut points that no
measurement needs and left the simulator options, the gates and the sample counts as they were.

## Costs by bench

Single benches timed with `/usr/bin/time -v signoff sim signoff/caelis.toml BENCH --corner CORNERS -j 1 --out
/tmp/...`, on a machine shared with other jobs. CPU time includes signoff's extraction of the three drawn blocks,
about 20 s an invocation.

| Bench | Runs timed | CPU time | Per run | Runs in a sign-off |
|---|---|---|---|---|
| wake | tt, fast_hot, slow_cold, every wake row (18 runs) | 2787 s | about 200 s with three codes, 67 s with code 0 alone | 14, and the planted bias fault's 6 |
| step | tt and fast_hot, both VCM ends (4 runs) | 679 s | 170 s | 6 |
| supply | fast_hot, both VCM ends (2 runs) | 42 s | 21 s | 4, and 40 for iq_off_mismatch |
| gain and stab | tt and fast_hot (12 runs) | 23 s | 1 s to 2 s | 24 |
| dac | tt at VCM = 1.1 V, slow_cold and fast_hot at both VCM ends, nominal and two samples (15 runs in 6 invocations) | 432 s | 29 s, of which each `op` from scratch is about 0.7 s | 149 |

## Cuts

| Bench | Change | CPU time before | CPU time after | Figures |
|---|---|---|---|---|
| step | largest time step capped at 10 ns, where ngspice took the 2 ns print step | 679 s | 272 s | junction_step 0.210503 V against 0.210502 V, function_typ 298.933 mV in both; every row figure within 10 µV |
| wake | largest time step 10 ns in place of 5 ns | about 200 s a run with three codes (11 runs, 187 s to 211 s) | 157 s to 169 s (4 runs at slow_cold) | wakeup 1.42297 µs against 1.4227 µs and 1.41704 µs against 1.41696 µs, wakeup_slow_hot 1.62989 µs against 1.62952 µs and 1.5712 µs against 1.57107 µs, wakeup_low_input 1.59085 µs against 1.59031 µs, junction_wake within 5 µV |
| dac | slope points and code 0 from one dc sweep of the shunt in 1 mV steps, in place of three `op` analyses and the one at code 0 | 432 s | 413 s | every figure within 0.07 µV, codes.txt within 0.04 µV of offset and 0.6 µV of OUT |
| supply | one transient, with the trim pins walking through the four codes while EN is low, in place of four transients of 4 µs and 10 µs | 42.0 s | 35.9 s | iq_off 212.649 nA and iq_on 49.33 µA, as with four separate off windows on the same netlist |

Runs for the step cut were tt and fast_hot at both VCM ends, before and after, on the same netlist. The wake
cut was run at slow_cold, the corner where wake-up is slowest (`signoff sim signoff/caelis.toml wake --corner
slow_cold -j 1`), and compared with the run of all three corners before it on the same netlist. Per-run wake
times come from the finishing times of the runs, one after another, on a shared machine, and carry some 10 % of
noise. The six slow_cold runs of every wake row took 765 s of CPU time in all after the cut, where the same six
had taken about 950 s before it.

The supply figures compare the deck of four transients, each from its own operating point, with the deck of one transient on
the same netlist at fast_hot (`signoff sim signoff/caelis.toml supply --corner fast_hot --samples 0 -j 1`). The
"before" CPU time of supply is the deck at commit cd1be5d.

The dac figures compare the bench before and after on the same netlist, 15 runs: tt at VCM = 1.1 V nominal and
samples 1 and 2, slow_cold at VCM = 0.95 V and 1.08 V, fast_hot at VCM = 0.95 V and 1.32 V, each nominal and samples 1
and 2 (`signoff sim signoff/caelis.toml dac --corner C --samples 0` and `--samples 2`, `--at vcm=...`, `-j 2`), all
from the schematic with the drawn blocks extracted. Every run gave its four figures and no error. The largest
difference was 0.063 µV in range_pos_mv (fast_hot, VCM = 1.32 V, sample 1). CPU time is user and system time of the
six invocations, extraction included. A single tt run of ngspice alone took 25.4 s before and 24.3 s after.

## The dac bench

Every `op` of the dac bench is solved by dynamic gmin stepping from the nodeset hints, about 200 Newton iterations
(`.option acct`, one `op` at code 0, tt). Plain Newton does not converge from the hints, so the bench skips it with
`noopiter`. A dc sweep solves each point after the first from the previous solution, and that is cheap when the step
is small: 21 points of the shunt in 1 mV steps cost about as much as one `op`. Steps of 10 mV already fail, and ngspice
then falls back to gmin stepping from scratch after spending its iteration limit, so each failed point costs more than
an `op`.

A change of trim code fails in the same way, however small the step. These attempts were run at tt, nominal, VCM =
1.1 V, with the trim pins driven by B-sources of a swept bench voltage and ngspice run directly on the deck that
signoff wrote:

| Attempt | Points | CPU time | Gmin fallbacks |
|---|---|---|---|
| codes -15 to +15 in one sweep, step 1, after the slope sweep in 10 mV steps | 34 | 49.8 s | 32 |
| trim pins ramped linearly between codes, step 0.25 | 121 | 274 s | 45 |
| same, step 0.1 | 301 | 118 s | 45 |
| codes -15 to -13, step 0.01 (12 mV at the buffer inputs) | 201 | 6.2 s | 4 |
| codes -15 to -13, pins crossing 0.48 V to 0.72 V in 3 mV steps | 201 | 8.5 s | 6 |
| codes -15 to -13, step 1, itl2 = 1000 | 3 | 20.5 s | 3 |

The failed points print vmax warnings of the rppd units and singular matrices at the sense cell's resistor chain, as
the operating point from scratch did before its nodesets were added, so Newton's first steps after a switch of the
trim logic throw the output chain far out. The codes other than 0 therefore stay as separate `op` analyses. The
bench's share of the sign-off remains about 68 CPU minutes.

## Balance

The step cut saves about 104 s on each of its 6 runs in a sign-off, about 10 CPU minutes. The wake cut saves about
30 s on each of the 8 runs with three codes and some on the 6 with code 0 alone, about 4 to 5 CPU minutes, and a
little on the planted bias fault's six reruns, which stop after code 0. The new row iq_off_mismatch costs 707 s of
CPU time (40 sample runs and two nominal ones at fast_hot, VCM = VDDA), about 12 CPU minutes, and would have cost
14 with the old supply deck. The sum is near 172 CPU minutes, against 175 before the row and 180 allowed. The whole
sign-off and `.ci/run` were not run to confirm it.

The dac cut saves about 1.2 s on each of its 149 runs, about 3 CPU minutes. It does not bring CI, with `make sim`, the
drawn blocks' sign-offs and `make trim`, under 180 CPU minutes.

## Wake windows

The wake bench gave each rise 6.5 µs, and the final output was the mean of the last 0.5 µs. Each rise now has
4 µs, twice the wake-up limit, so the transient is 9.1 µs in place of 14.1 µs, about a third fewer time points. The
three slow_cold runs at VCM = VDDA (wakeup, wakeup_slow_hot, wakeup_low_input) on the same cells gave 1.47228 µs
against 1.47226 µs, 1.62689 µs against 1.62675 µs and 1.61499 µs in both, and the junction figures within 2 µV
(`signoff sim signoff/caelis.toml wake --corner slow_cold --at vcm=vdd` with the old deck, and `--corner
tt,slow_cold,fast_hot` with the new one). The 18 runs of the new deck took 2594 CPU seconds on a loaded machine
(144 s a run); the old deck was not timed on the same load, so the saving is taken from the time points, about 50 s
a run and some 20 CPU minutes over the wake runs of CI.

## Balance after these cuts

The sign-off of caelis alone took 10302 CPU seconds (172 CPU minutes) at commit 0a7a765 (`/usr/bin/time -v signoff
run signoff/caelis.toml -j 5`, before the dac and wake cuts above). With make sim, the three drawn blocks, the
production trim and pytest, CI stays above the 180 CPU minutes that a 2-core machine can run in CI's two hours. The
CI log prints the figure of each landing.
