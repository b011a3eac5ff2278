# Monte Carlo run of the trim DAC and the offset

Schematic of the logic and the analog cells, with the drawn blocks extracted; tt, VCM 1.1 V, VDDA 1.2 V, 25 C. A run that gives no value is listed at the end; doc/failures/operating-point-from-scratch.md explains the one known.

Made by `signoff sim signoff/caelis.toml dac offset --corner tt --samples 200 --at vcm=1.1 -j 8 --out build/mc` (written by tools/sweep_report.py).

| Row | Limit | Samples | Worst | Where | Failing samples | Status |
|---|---|---|---|---|---|---|
| offset_untrimmed | at least -12, at most 12 | 200 | 6.755 mV | tt vcm=1.1 sample 29 | 0 | met |
| trim_monotonic | at least 0 | 198 | 0.7628 mV | tt vcm_1.1 sample 76 | 0 | met |
| trim_range_pos | at least 12 | 198 | 12.45 mV | tt vcm_1.1 sample 40 | 0 | met |
| trim_range_neg | at least 12 | 198 | 12.77 mV | tt vcm_1.1 sample 40 | 0 | met |
| trim_step | at most 1 | 198 | 0.9815 mV | tt vcm_1.1 sample 177 | 0 | met |
| offset_systematic | at least -0.5, at most 0.5 | 1 | 0.04866 mV | tt vcm=1.1 | 0 | met |

The rows of dac were read from the runs' logs, because signoff keeps no value of a row that has a failed run. Runs with an ngspice error: dac tt vcm_1.1 sample 196, dac tt vcm_1.1 sample 45.

## Runs without a value

- row trim_monotonic, not measured: 2 of 200 runs gave no value: at tt vcm=1.1 sample 45, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/mc/spec/dac/tt_vcm_1.1_sample_45/run.log
- row trim_range_pos, not measured: 2 of 200 runs gave no value: at tt vcm=1.1 sample 45, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/mc/spec/dac/tt_vcm_1.1_sample_45/run.log
- row trim_range_neg, not measured: 2 of 200 runs gave no value: at tt vcm=1.1 sample 45, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/mc/spec/dac/tt_vcm_1.1_sample_45/run.log
- row trim_step, not measured: 2 of 200 runs gave no value: at tt vcm=1.1 sample 45, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/mc/spec/dac/tt_vcm_1.1_sample_45/run.log
