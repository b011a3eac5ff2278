# Monte Carlo run of the trim DAC and the offset

Schematic of the logic and the analog cells, with the drawn blocks extracted; tt, VCM 1.1 V, VDDA 1.2 V, 25 C. A run that gives no value is listed at the end; doc/failures/operating-point-from-scratch.md explains the one known.

Made by `signoff sim signoff/caelis.toml dac offset --corner tt --samples 200 --at vcm=1.1 -j 5 --out build/mc` (written by tools/sweep_report.py).

| Row | Limit | Samples | Worst | Where | Failing samples | Status |
|---|---|---|---|---|---|---|
| offset_untrimmed | at least -12, at most 12 | 200 | -6.096 mV | tt vcm=1.1 sample 110 | 0 | met |
| trim_monotonic | at least 0 | 199 | 0.771 mV | tt vcm_1.1 sample 70 | 0 | met |
| trim_range_pos | at least 12 | 199 | 12.53 mV | tt vcm_1.1 sample 13 | 0 | met |
| trim_range_neg | at least 12 | 199 | 12.74 mV | tt vcm_1.1 sample 141 | 0 | met |
| trim_step | at most 1 | 199 | 0.9723 mV | tt vcm_1.1 sample 191 | 0 | met |
| offset_systematic | at least -0.5, at most 0.5 | 1 | 0.04865 mV | tt vcm=1.1 | 0 | met |

The rows of dac were read from the runs' logs, because signoff keeps no value of a row that has a failed run. Runs with an ngspice error: dac tt vcm_1.1 sample 83.

## Runs without a value

- row trim_monotonic, not measured: 1 of 200 runs gave no value: at tt vcm=1.1 sample 83, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/mc/spec/dac/tt_vcm_1.1_sample_83/run.log
- row trim_range_pos, not measured: 1 of 200 runs gave no value: at tt vcm=1.1 sample 83, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/mc/spec/dac/tt_vcm_1.1_sample_83/run.log
- row trim_range_neg, not measured: 1 of 200 runs gave no value: at tt vcm=1.1 sample 83, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/mc/spec/dac/tt_vcm_1.1_sample_83/run.log
- row trim_step, not measured: 1 of 200 runs gave no value: at tt vcm=1.1 sample 83, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/mc/spec/dac/tt_vcm_1.1_sample_83/run.log
