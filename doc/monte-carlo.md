# Monte Carlo run of the trim DAC and the offset

Schematic of the logic and the analog cells, with the drawn blocks extracted; tt, VCM 1.1 V, VDDA 1.2 V, 25 C. A run that gives no value is listed at the end; doc/failures/operating-point-from-scratch.md explains the one known.

Made by `signoff sim signoff/caelis.toml dac offset --corner tt --samples 200 --at vcm=1.1 -j 4 --out build/mc` (written by tools/sweep_report.py).

| Row | Limit | Samples | Worst | Where | Failing samples | Status |
|---|---|---|---|---|---|---|
| offset_untrimmed | at least -12, at most 12 | 200 | -4.946 mV | tt vcm=1.1 sample 44 | 0 | met |
| trim_monotonic | at least 0 | 200 | 0.7349 mV | tt vcm_1.1 sample 177 | 0 | met |
| trim_range_pos | at least 12 | 200 | 12.39 mV | tt vcm_1.1 sample 86 | 0 | met |
| trim_range_neg | at least 12 | 200 | 12.66 mV | tt vcm_1.1 sample 86 | 0 | met |
| trim_step | at most 1 | 200 | 0.9912 mV | tt vcm_1.1 sample 145 | 0 | met |
| offset_systematic | at least -0.5, at most 0.5 | 1 | 0.03933 mV | tt vcm=1.1 | 0 | met |

The rows of dac were read from the runs' logs, because signoff keeps no value of a row that has a failed run. Runs with an ngspice error: none.

## Runs without a value

Every run gave its figures.

## Monte Carlo run of the gain

Schematic of the logic and the analog cells, with the drawn blocks extracted; fast_hot (ff, 1.32 V, 105 C, passives bcs), VCM 0.95 V, the corner and common mode with the largest systematic gain error. Mean and sigma are over the mismatch samples; the worst also counts the run without mismatch.

Made by `signoff sim signoff/caelis.toml gain --corner fast_hot --samples 200 --at vcm=0.95 -j 4 --out build/mc-gain` (written by tools/sweep_report.py).

| Row | Limit | Samples | Mean | Sigma | Worst | Where | Failing samples | Status |
|---|---|---|---|---|---|---|---|---|
| gain_error_3sigma | at least -1.5, at most 1.5 | 199 | -0.3722 % | 0.1348 % | -0.6693 % | fast_hot vcm_0.95 sample 194 | 0 | met |

The rows of gain were read from the runs' logs, because signoff keeps no value of a row that has a failed run. Runs with an ngspice error: gain fast_hot vcm_0.95 sample 18.

### Runs without a value

- row gain_error_3sigma, not measured: 1 of 200 runs gave no value: at fast_hot vcm=0.95 sample 18, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/mc-gain/spec/gain/fast_hot_vcm_0.95_sample_18/run.log

## Monte Carlo run of the trimmed offset at fast_hot

Schematic of the logic and the analog cells, with the drawn blocks extracted. Each part is trimmed at the trim condition (tt, VCM 1.1 V, VDDA 1.2 V, 25 C, 5 mV) and read with its code held at fast_hot (ff, 1.32 V, 105 C, passives bcs), VCM = VDDA, where the held correction drifted most before the DAC feed was made flat. Mean and sigma are over the mismatch samples.

Made by `signoff sim signoff/caelis.toml trim --corner fast_hot --samples 200 --at vcm=vdd -j 4 --out build/mc-trim` (written by tools/sweep_report.py).

| Row | Limit | Samples | Mean | Sigma | Worst | Where | Failing samples | Status |
|---|---|---|---|---|---|---|---|---|
| offset_trimmed | at least -3, at most 3 | 200 | 0.07438 mV | 0.3554 mV | 0.9648 mV | fast_hot vcm=vdd sample 44 | 0 | met |

### Runs without a value

Every run gave its figures.
