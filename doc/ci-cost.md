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

## Cuts

| Bench | Change | CPU time before | CPU time after | Figures |
|---|---|---|---|---|
| step | largest time step capped at 10 ns, where ngspice took the 2 ns print step | 679 s | 272 s | junction_step 0.210503 V against 0.210502 V, function_typ 298.933 mV in both; every row figure within 10 µV |
| wake | largest time step 10 ns in place of 5 ns | about 200 s a run with three codes (11 runs, 187 s to 211 s) | 157 s to 169 s (4 runs at slow_cold) | wakeup 1.42297 µs against 1.4227 µs and 1.41704 µs against 1.41696 µs, wakeup_slow_hot 1.62989 µs against 1.62952 µs and 1.5712 µs against 1.57107 µs, wakeup_low_input 1.59085 µs against 1.59031 µs, junction_wake within 5 µV |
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

## Balance

The step cut saves about 104 s on each of its 6 runs in a sign-off, about 10 CPU minutes. The wake cut saves about
30 s on each of the 8 runs with three codes and some on the 6 with code 0 alone, about 4 to 5 CPU minutes, and a
little on the planted bias fault's six reruns, which stop after code 0. The new row iq_off_mismatch costs 707 s of
CPU time (40 sample runs and two nominal ones at fast_hot, VCM = VDDA), about 12 CPU minutes, and would have cost
14 with the old supply deck. The sum is near 172 CPU minutes, against 175 before the row and 180 allowed. The whole
sign-off and `.ci/run` were not run to confirm it.
