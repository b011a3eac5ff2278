# Crossings

Crossings as named in benches/crossings-caelis.toml; schematic with the drawn blocks extracted. Every row of caelis and of the three drawn blocks was run at each crossing, also the rows that the specification sets at the trim condition or at one corner (trim_range, trim_step, iq_on, iq_off, function_typ), which are shown here as figures and judged only where the specification sets them.

Made by `the loop of make crossings with -j 3 (signoff sim benches/crossings-CONFIG.toml BENCHES --corner CROSSINGS, --samples 2 for caelis)` (written by tools/sweep_report.py).

| Row | Corner | Limit | Worst | Where | Outside | Status |
|---|---|---|---|---|---|---|
| gain_error | ff_cold_high_bcs | at least -1.5, at most 1.5 | -0.4483 % | ff_cold_high_bcs vcm=0.95 | 0 of 2 | met |
| gain_error | ff_hot_high_wcs | at least -1.5, at most 1.5 | -0.5005 % | ff_hot_high_wcs vcm=0.95 | 0 of 2 | met |
| gain_error | ff_hot_low_bcs | at least -1.5, at most 1.5 | -0.6086 % | ff_hot_low_bcs vcm=0.95 | 0 of 2 | met |
| gain_error | fs_cold_bcs | at least -1.5, at most 1.5 | -0.4293 % | fs_cold_bcs vcm=0.95 | 0 of 2 | met |
| gain_error | fs_cold_wcs | at least -1.5, at most 1.5 | -0.3748 % | fs_cold_wcs vcm=0.95 | 0 of 2 | met |
| gain_error | fs_hot_bcs | at least -1.5, at most 1.5 | -0.5864 % | fs_hot_bcs vcm=0.95 | 0 of 2 | met |
| gain_error | fs_hot_wcs | at least -1.5, at most 1.5 | -0.529 % | fs_hot_wcs vcm=0.95 | 0 of 2 | met |
| gain_error | sf_cold_bcs | at least -1.5, at most 1.5 | -0.4643 % | sf_cold_bcs vcm=0.95 | 0 of 2 | met |
| gain_error | sf_cold_wcs | at least -1.5, at most 1.5 | -0.4129 % | sf_cold_wcs vcm=0.95 | 0 of 2 | met |
| gain_error | sf_hot_bcs | at least -1.5, at most 1.5 | -0.6491 % | sf_hot_bcs vcm=0.95 | 0 of 2 | met |
| gain_error | sf_hot_wcs | at least -1.5, at most 1.5 | -0.5882 % | sf_hot_wcs vcm=0.95 | 0 of 2 | met |
| gain_error | ss_cold_bcs | at least -1.5, at most 1.5 | -0.4511 % | ss_cold_bcs vcm=0.95 | 0 of 2 | met |
| gain_error | ss_hot_wcs | at least -1.5, at most 1.5 | -0.5802 % | ss_hot_wcs vcm=0.95 | 0 of 2 | met |
| offset_untrimmed | ff_cold_high_bcs | at least -12, at most 12 | 1.446 mV | ff_cold_high_bcs vcm=vdd sample 2 | 0 of 4 | met |
| offset_untrimmed | ff_hot_high_wcs | at least -12, at most 12 | 1.234 mV | ff_hot_high_wcs vcm=vdd sample 2 | 0 of 4 | met |
| offset_untrimmed | ff_hot_low_bcs | at least -12, at most 12 | 1.08 mV | ff_hot_low_bcs vcm=0.95 sample 2 | 0 of 4 | met |
| offset_untrimmed | fs_cold_bcs | at least -12, at most 12 | 1.195 mV | fs_cold_bcs vcm=0.95 sample 2 | 0 of 4 | met |
| offset_untrimmed | fs_cold_wcs | at least -12, at most 12 | 1.2 mV | fs_cold_wcs vcm=0.95 sample 2 | 0 of 4 | met |
| offset_untrimmed | fs_hot_bcs | at least -12, at most 12 | 0.988 mV | fs_hot_bcs vcm=0.95 sample 2 | 0 of 4 | met |
| offset_untrimmed | fs_hot_wcs | at least -12, at most 12 | 0.9973 mV | fs_hot_wcs vcm=0.95 sample 2 | 0 of 4 | met |
| offset_untrimmed | sf_cold_bcs | at least -12, at most 12 | 1.137 mV | sf_cold_bcs vcm=vdd sample 2 | 0 of 4 | met |
| offset_untrimmed | sf_cold_wcs | at least -12, at most 12 | 1.144 mV | sf_cold_wcs vcm=vdd sample 2 | 0 of 4 | met |
| offset_untrimmed | sf_hot_bcs | at least -12, at most 12 | 0.9754 mV | sf_hot_bcs vcm=vdd sample 2 | 0 of 4 | met |
| offset_untrimmed | sf_hot_wcs | at least -12, at most 12 | 0.9849 mV | sf_hot_wcs vcm=vdd sample 2 | 0 of 4 | met |
| offset_untrimmed | ss_cold_bcs | at least -12, at most 12 | 1.014 mV | ss_cold_bcs vcm=0.95 sample 2 | 0 of 4 | met |
| offset_untrimmed | ss_hot_wcs | at least -12, at most 12 | 0.8405 mV | ss_hot_wcs vcm=vdd sample 2 | 0 of 4 | met |
| wakeup | ff_cold_high_bcs | at most 2 | 1.21 us | ff_cold_high_bcs vcm=vdd | 0 of 2 | met |
| wakeup | ff_hot_high_wcs | at most 2 | 1.498 us | ff_hot_high_wcs vcm=vdd | 0 of 2 | met |
| wakeup | ff_hot_low_bcs | at most 2 | 1.207 us | ff_hot_low_bcs vcm=0.95 | 0 of 2 | met |
| wakeup | fs_cold_bcs | at most 2 | 1.331 us | fs_cold_bcs vcm=vdd | 0 of 2 | met |
| wakeup | fs_cold_wcs | at most 2 | 1.499 us | fs_cold_wcs vcm=vdd | 0 of 2 | met |
| wakeup | fs_hot_bcs | at most 2 | 1.283 us | fs_hot_bcs vcm=0.95 | 0 of 2 | met |
| wakeup | fs_hot_wcs | at most 2 | 1.387 us | fs_hot_wcs vcm=vdd | 0 of 2 | met |
| wakeup | sf_cold_bcs | at most 2 | 1.487 us | sf_cold_bcs vcm=vdd | 0 of 2 | met |
| wakeup | sf_cold_wcs | at most 2 | 1.367 us | sf_cold_wcs vcm=vdd | 0 of 2 | met |
| wakeup | sf_hot_bcs | at most 2 | 1.292 us | sf_hot_bcs vcm=0.95 | 0 of 2 | met |
| wakeup | sf_hot_wcs | at most 2 | 1.393 us | sf_hot_wcs vcm=0.95 | 0 of 2 | met |
| wakeup | ss_cold_bcs | at most 2 | 1.557 us | ss_cold_bcs vcm=vdd | 0 of 2 | met |
| wakeup | ss_hot_wcs | at most 2 | 1.606 us | ss_hot_wcs vcm=0.95 | 0 of 2 | met |
| phase_margin | ff_cold_high_bcs | at least 55 | 66.26 deg | ff_cold_high_bcs vcm=vdd vsense=0.05 | 0 of 4 | met |
| phase_margin | ff_hot_high_wcs | at least 55 | 68.48 deg | ff_hot_high_wcs vcm=vdd vsense=0.05 | 0 of 4 | met |
| phase_margin | ff_hot_low_bcs | at least 55 | 65.23 deg | ff_hot_low_bcs vcm=vdd vsense=0.05 | 0 of 4 | met |
| phase_margin | fs_cold_bcs | at least 55 | 70.11 deg | fs_cold_bcs vcm=vdd vsense=0.05 | 0 of 4 | met |
| phase_margin | fs_cold_wcs | at least 55 | 73.23 deg | fs_cold_wcs vcm=vdd vsense=0.05 | 0 of 4 | met |
| phase_margin | fs_hot_bcs | at least 55 | 66.73 deg | fs_hot_bcs vcm=vdd vsense=0.05 | 0 of 4 | met |
| phase_margin | fs_hot_wcs | at least 55 | 70.38 deg | fs_hot_wcs vcm=vdd vsense=0.05 | 0 of 4 | met |
| phase_margin | sf_cold_bcs | at least 55 | 68.61 deg | sf_cold_bcs vcm=vdd vsense=0.05 | 0 of 4 | met |
| phase_margin | sf_cold_wcs | at least 55 | 72.29 deg | sf_cold_wcs vcm=vdd vsense=0.05 | 0 of 4 | met |
| phase_margin | sf_hot_bcs | at least 55 | 65.9 deg | sf_hot_bcs vcm=vdd vsense=0.05 | 0 of 4 | met |
| phase_margin | sf_hot_wcs | at least 55 | 69.9 deg | sf_hot_wcs vcm=vdd vsense=0.05 | 0 of 4 | met |
| phase_margin | ss_cold_bcs | at least 55 | 70.92 deg | ss_cold_bcs vcm=vdd vsense=0.05 | 0 of 4 | met |
| phase_margin | ss_hot_wcs | at least 55 | 71.16 deg | ss_hot_wcs vcm=vdd vsense=0.05 | 0 of 4 | met |
| iq_on | ff_cold_high_bcs | at most 60 | 37.54 uA | ff_cold_high_bcs vcm=0.95 | 0 of 2 | met |
| iq_on | ff_hot_high_wcs | at most 60 | 50.94 uA | ff_hot_high_wcs vcm=0.95 | 0 of 2 | met |
| iq_on | ff_hot_low_bcs | at most 60 | 47.59 uA | ff_hot_low_bcs vcm=0.95 | 0 of 2 | met |
| iq_on | fs_cold_bcs | at most 60 | 33.31 uA | fs_cold_bcs vcm=0.95 | 0 of 2 | met |
| iq_on | fs_cold_wcs | at most 60 | 33.31 uA | fs_cold_wcs vcm=0.95 | 0 of 2 | met |
| iq_on | fs_hot_bcs | at most 60 | 46.44 uA | fs_hot_bcs vcm=0.95 | 0 of 2 | met |
| iq_on | fs_hot_wcs | at most 60 | 46.43 uA | fs_hot_wcs vcm=0.95 | 0 of 2 | met |
| iq_on | sf_cold_bcs | at most 60 | 32.62 uA | sf_cold_bcs vcm=0.95 | 0 of 2 | met |
| iq_on | sf_cold_wcs | at most 60 | 32.62 uA | sf_cold_wcs vcm=0.95 | 0 of 2 | met |
| iq_on | sf_hot_bcs | at most 60 | 45.7 uA | sf_hot_bcs vcm=0.95 | 0 of 2 | met |
| iq_on | sf_hot_wcs | at most 60 | 45.69 uA | sf_hot_wcs vcm=0.95 | 0 of 2 | met |
| iq_on | ss_cold_bcs | at most 60 | 31.63 uA | ss_cold_bcs vcm=0.95 | 0 of 2 | met |
| iq_on | ss_hot_wcs | at most 60 | 44.57 uA | ss_hot_wcs vcm=0.95 | 0 of 2 | met |
| iq_off | ff_cold_high_bcs | at most 300 | 8.257 nA | ff_cold_high_bcs vcm=vdd | 0 of 2 | met |
| iq_off | ff_hot_high_wcs | at most 300 | 189.4 nA | ff_hot_high_wcs vcm=vdd | 0 of 2 | met |
| iq_off | ff_hot_low_bcs | at most 300 | 164.4 nA | ff_hot_low_bcs vcm=vdd | 0 of 2 | met |
| iq_off | fs_cold_bcs | at most 300 | 1.153 nA | fs_cold_bcs vcm=vdd | 0 of 2 | met |
| iq_off | fs_cold_wcs | at most 300 | 1.153 nA | fs_cold_wcs vcm=vdd | 0 of 2 | met |
| iq_off | fs_hot_bcs | at most 300 | 52.22 nA | fs_hot_bcs vcm=vdd | 0 of 2 | met |
| iq_off | fs_hot_wcs | at most 300 | 52.22 nA | fs_hot_wcs vcm=vdd | 0 of 2 | met |
| iq_off | sf_cold_bcs | at most 300 | 1.038 nA | sf_cold_bcs vcm=vdd | 0 of 2 | met |
| iq_off | sf_cold_wcs | at most 300 | 1.038 nA | sf_cold_wcs vcm=vdd | 0 of 2 | met |
| iq_off | sf_hot_bcs | at most 300 | 63.12 nA | sf_hot_bcs vcm=vdd | 0 of 2 | met |
| iq_off | sf_hot_wcs | at most 300 | 63.12 nA | sf_hot_wcs vcm=vdd | 0 of 2 | met |
| iq_off | ss_cold_bcs | at most 300 | 0.1829 nA | ss_cold_bcs vcm=vdd | 0 of 2 | met |
| iq_off | ss_hot_wcs | at most 300 | 21.03 nA | ss_hot_wcs vcm=vdd | 0 of 2 | met |
| junction_wake | ff_cold_high_bcs | at most 0.3 | 0.1986 V | ff_cold_high_bcs vcm=0.95 | 0 of 2 | met |
| junction_wake | ff_hot_high_wcs | at most 0.3 | 0.1493 V | ff_hot_high_wcs vcm=0.95 | 0 of 2 | met |
| junction_wake | ff_hot_low_bcs | at most 0.3 | 0.1363 V | ff_hot_low_bcs vcm=0.95 | 0 of 2 | met |
| junction_wake | fs_cold_bcs | at most 0.3 | 0.197 V | fs_cold_bcs vcm=0.95 | 0 of 2 | met |
| junction_wake | fs_cold_wcs | at most 0.3 | 0.1951 V | fs_cold_wcs vcm=0.95 | 0 of 2 | met |
| junction_wake | fs_hot_bcs | at most 0.3 | 0.1639 V | fs_hot_bcs vcm=0.95 | 0 of 2 | met |
| junction_wake | fs_hot_wcs | at most 0.3 | 0.1621 V | fs_hot_wcs vcm=0.95 | 0 of 2 | met |
| junction_wake | sf_cold_bcs | at most 0.3 | 0.185 V | sf_cold_bcs vcm=0.95 | 0 of 2 | met |
| junction_wake | sf_cold_wcs | at most 0.3 | 0.1827 V | sf_cold_wcs vcm=0.95 | 0 of 2 | met |
| junction_wake | sf_hot_bcs | at most 0.3 | 0.1448 V | sf_hot_bcs vcm=0.95 | 0 of 2 | met |
| junction_wake | sf_hot_wcs | at most 0.3 | 0.1428 V | sf_hot_wcs vcm=0.95 | 0 of 2 | met |
| junction_wake | ss_cold_bcs | at most 0.3 | 0.2002 V | ss_cold_bcs vcm=0.95 | 0 of 2 | met |
| junction_wake | ss_hot_wcs | at most 0.3 | 0.1674 V | ss_hot_wcs vcm=0.95 | 0 of 2 | met |
| junction_step | ff_cold_high_bcs | at most 0.3 | 0.1986 V | ff_cold_high_bcs vcm=0.95 | 0 of 2 | met |
| junction_step | ff_hot_high_wcs | at most 0.3 | 0.1493 V | ff_hot_high_wcs vcm=0.95 | 0 of 2 | met |
| junction_step | ff_hot_low_bcs | at most 0.3 | 0.1363 V | ff_hot_low_bcs vcm=0.95 | 0 of 2 | met |
| junction_step | fs_cold_bcs | at most 0.3 | 0.197 V | fs_cold_bcs vcm=0.95 | 0 of 2 | met |
| junction_step | fs_cold_wcs | at most 0.3 | 0.1951 V | fs_cold_wcs vcm=0.95 | 0 of 2 | met |
| junction_step | fs_hot_bcs | at most 0.3 | 0.1639 V | fs_hot_bcs vcm=0.95 | 0 of 2 | met |
| junction_step | fs_hot_wcs | at most 0.3 | 0.1621 V | fs_hot_wcs vcm=0.95 | 0 of 2 | met |
| junction_step | sf_cold_bcs | at most 0.3 | 0.185 V | sf_cold_bcs vcm=0.95 | 0 of 2 | met |
| junction_step | sf_cold_wcs | at most 0.3 | 0.1827 V | sf_cold_wcs vcm=0.95 | 0 of 2 | met |
| junction_step | sf_hot_bcs | at most 0.3 | 0.1448 V | sf_hot_bcs vcm=0.95 | 0 of 2 | met |
| junction_step | sf_hot_wcs | at most 0.3 | 0.1428 V | sf_hot_wcs vcm=0.95 | 0 of 2 | met |
| junction_step | ss_cold_bcs | at most 0.3 | 0.2143 V | ss_cold_bcs vcm=vdd | 0 of 2 | met |
| junction_step | ss_hot_wcs | at most 0.3 | 0.1674 V | ss_hot_wcs vcm=0.95 | 0 of 2 | met |
| trim_monotonic | ff_cold_high_bcs | at least 0 | 0.7352 mV | ff_cold_high_bcs vcm=0.95 sample 1 | 0 of 4 | met |
| trim_monotonic | ff_hot_high_wcs | at least 0 | 0.9688 mV | ff_hot_high_wcs vcm=0.95 sample 1 | 0 of 4 | met |
| trim_monotonic | ff_hot_low_bcs | at least 0 | 0.9918 mV | ff_hot_low_bcs vcm=0.95 sample 1 | 0 of 4 | met |
| trim_monotonic | fs_cold_bcs | at least 0 | 0.7495 mV | fs_cold_bcs vcm=0.95 sample 1 | 0 of 4 | met |
| trim_monotonic | fs_cold_wcs | at least 0 | 0.7495 mV | fs_cold_wcs vcm=0.95 sample 1 | 0 of 4 | met |
| trim_monotonic | fs_hot_bcs | at least 0 | 0.9981 mV | fs_hot_bcs vcm=0.95 sample 1 | 0 of 4 | met |
| trim_monotonic | fs_hot_wcs | at least 0 | 0.9981 mV | fs_hot_wcs vcm=0.95 sample 1 | 0 of 4 | met |
| trim_monotonic | sf_cold_bcs | at least 0 | 0.7519 mV | sf_cold_bcs vcm=0.95 sample 1 | 0 of 4 | met |
| trim_monotonic | sf_cold_wcs | at least 0 | 0.7519 mV | sf_cold_wcs vcm=0.95 sample 1 | 0 of 4 | met |
| trim_monotonic | sf_hot_bcs | at least 0 | 0.9969 mV | sf_hot_bcs vcm=0.95 sample 1 | 0 of 4 | met |
| trim_monotonic | sf_hot_wcs | at least 0 | 0.9968 mV | sf_hot_wcs vcm=0.95 sample 1 | 0 of 4 | met |
| trim_monotonic | ss_cold_bcs | at least 0 | 0.7434 mV | ss_cold_bcs vcm=0.95 sample 1 | 0 of 4 | met |
| trim_monotonic | ss_hot_wcs | at least 0 | 0.997 mV | ss_hot_wcs vcm=0.95 sample 1 | 0 of 4 | met |
| function_typ | ff_cold_high_bcs | at least 285, at most 315 | 301.3 mV | ff_cold_high_bcs vcm=vdd | 0 of 2 | met |
| function_typ | ff_hot_high_wcs | at least 285, at most 315 | 300.5 mV | ff_hot_high_wcs vcm=vdd | 0 of 2 | met |
| function_typ | ff_hot_low_bcs | at least 285, at most 315 | 298.3 mV | ff_hot_low_bcs vcm=vdd | 0 of 2 | met |
| function_typ | fs_cold_bcs | at least 285, at most 315 | 298.3 mV | fs_cold_bcs vcm=vdd | 0 of 2 | met |
| function_typ | fs_cold_wcs | at least 285, at most 315 | 298.5 mV | fs_cold_wcs vcm=vdd | 0 of 2 | met |
| function_typ | fs_hot_bcs | at least 285, at most 315 | 297.3 mV | fs_hot_bcs vcm=vdd | 0 of 2 | met |
| function_typ | fs_hot_wcs | at least 285, at most 315 | 297.6 mV | fs_hot_wcs vcm=vdd | 0 of 2 | met |
| function_typ | sf_cold_bcs | at least 285, at most 315 | 297.6 mV | sf_cold_bcs vcm=0.95 | 0 of 2 | met |
| function_typ | sf_cold_wcs | at least 285, at most 315 | 297.8 mV | sf_cold_wcs vcm=0.95 | 0 of 2 | met |
| function_typ | sf_hot_bcs | at least 285, at most 315 | 296.9 mV | sf_hot_bcs vcm=0.95 | 0 of 2 | met |
| function_typ | sf_hot_wcs | at least 285, at most 315 | 297.2 mV | sf_hot_wcs vcm=0.95 | 0 of 2 | met |
| function_typ | ss_cold_bcs | at least 285, at most 315 | 296.5 mV | ss_cold_bcs vcm=vdd | 0 of 2 | met |
| function_typ | ss_hot_wcs | at least 285, at most 315 | 295.6 mV | ss_hot_wcs vcm=0.95 | 0 of 2 | met |
| function_corners | ff_cold_high_bcs | at least 570, at most 630 | 600.2 mV | ff_cold_high_bcs vcm=vdd | 0 of 2 | met |
| function_corners | ff_hot_high_wcs | at least 570, at most 630 | 599.1 mV | ff_hot_high_wcs vcm=0.95 | 0 of 2 | met |
| function_corners | ff_hot_low_bcs | at least 570, at most 630 | 596.7 mV | ff_hot_low_bcs vcm=0.95 | 0 of 2 | met |
| function_corners | fs_cold_bcs | at least 570, at most 630 | 597.2 mV | fs_cold_bcs vcm=vdd | 0 of 2 | met |
| function_corners | fs_cold_wcs | at least 570, at most 630 | 597.6 mV | fs_cold_wcs vcm=vdd | 0 of 2 | met |
| function_corners | fs_hot_bcs | at least 570, at most 630 | 595.8 mV | fs_hot_bcs vcm=0.95 | 0 of 2 | met |
| function_corners | fs_hot_wcs | at least 570, at most 630 | 596.3 mV | fs_hot_wcs vcm=0.95 | 0 of 2 | met |
| function_corners | sf_cold_bcs | at least 570, at most 630 | 596.3 mV | sf_cold_bcs vcm=0.95 | 0 of 2 | met |
| function_corners | sf_cold_wcs | at least 570, at most 630 | 596.7 mV | sf_cold_wcs vcm=0.95 | 0 of 2 | met |
| function_corners | sf_hot_bcs | at least 570, at most 630 | 595.2 mV | sf_hot_bcs vcm=0.95 | 0 of 2 | met |
| function_corners | sf_hot_wcs | at least 570, at most 630 | 595.6 mV | sf_hot_wcs vcm=0.95 | 0 of 2 | met |
| function_corners | ss_cold_bcs | at least 570, at most 630 | 595.3 mV | ss_cold_bcs vcm=0.95 | 0 of 2 | met |
| function_corners | ss_hot_wcs | at least 570, at most 630 | 594.1 mV | ss_hot_wcs vcm=0.95 | 0 of 2 | met |
| wakeup_stretch | ff_cold_high_bcs | at most 1 | 1.21 us | ff_cold_high_bcs vcm=vdd | 2 of 2 | missed (stretch) |
| wakeup_stretch | ff_hot_high_wcs | at most 1 | 1.498 us | ff_hot_high_wcs vcm=vdd | 2 of 2 | missed (stretch) |
| wakeup_stretch | ff_hot_low_bcs | at most 1 | 1.207 us | ff_hot_low_bcs vcm=0.95 | 2 of 2 | missed (stretch) |
| wakeup_stretch | fs_cold_bcs | at most 1 | 1.331 us | fs_cold_bcs vcm=vdd | 2 of 2 | missed (stretch) |
| wakeup_stretch | fs_cold_wcs | at most 1 | 1.499 us | fs_cold_wcs vcm=vdd | 2 of 2 | missed (stretch) |
| wakeup_stretch | fs_hot_bcs | at most 1 | 1.283 us | fs_hot_bcs vcm=0.95 | 2 of 2 | missed (stretch) |
| wakeup_stretch | fs_hot_wcs | at most 1 | 1.387 us | fs_hot_wcs vcm=vdd | 2 of 2 | missed (stretch) |
| wakeup_stretch | sf_cold_bcs | at most 1 | 1.487 us | sf_cold_bcs vcm=vdd | 2 of 2 | missed (stretch) |
| wakeup_stretch | sf_cold_wcs | at most 1 | 1.367 us | sf_cold_wcs vcm=vdd | 2 of 2 | missed (stretch) |
| wakeup_stretch | sf_hot_bcs | at most 1 | 1.292 us | sf_hot_bcs vcm=0.95 | 2 of 2 | missed (stretch) |
| wakeup_stretch | sf_hot_wcs | at most 1 | 1.393 us | sf_hot_wcs vcm=0.95 | 2 of 2 | missed (stretch) |
| wakeup_stretch | ss_cold_bcs | at most 1 | 1.557 us | ss_cold_bcs vcm=vdd | 2 of 2 | missed (stretch) |
| wakeup_stretch | ss_hot_wcs | at most 1 | 1.606 us | ss_hot_wcs vcm=0.95 | 2 of 2 | missed (stretch) |
| offset_systematic | ff_cold_high_bcs | at least -0.5, at most 0.5 | 0.2079 mV | ff_cold_high_bcs vcm=vdd | 0 of 2 | met |
| offset_systematic | ff_hot_high_wcs | at least -0.5, at most 0.5 | 0.1668 mV | ff_hot_high_wcs vcm=0.95 | 0 of 2 | met |
| offset_systematic | ff_hot_low_bcs | at least -0.5, at most 0.5 | 0.02271 mV | ff_hot_low_bcs vcm=0.95 | 0 of 2 | met |
| offset_systematic | fs_cold_bcs | at least -0.5, at most 0.5 | -0.04271 mV | fs_cold_bcs vcm=vdd | 0 of 2 | met |
| offset_systematic | fs_cold_wcs | at least -0.5, at most 0.5 | -0.03541 mV | fs_cold_wcs vcm=vdd | 0 of 2 | met |
| offset_systematic | fs_hot_bcs | at least -0.5, at most 0.5 | -0.09019 mV | fs_hot_bcs vcm=vdd | 0 of 2 | met |
| offset_systematic | fs_hot_wcs | at least -0.5, at most 0.5 | -0.08118 mV | fs_hot_wcs vcm=vdd | 0 of 2 | met |
| offset_systematic | sf_cold_bcs | at least -0.5, at most 0.5 | -0.08156 mV | sf_cold_bcs vcm=0.95 | 0 of 2 | met |
| offset_systematic | sf_cold_wcs | at least -0.5, at most 0.5 | -0.07427 mV | sf_cold_wcs vcm=0.95 | 0 of 2 | met |
| offset_systematic | sf_hot_bcs | at least -0.5, at most 0.5 | -0.08826 mV | sf_hot_bcs vcm=0.95 | 0 of 2 | met |
| offset_systematic | sf_hot_wcs | at least -0.5, at most 0.5 | -0.07918 mV | sf_hot_wcs vcm=0.95 | 0 of 2 | met |
| offset_systematic | ss_cold_bcs | at least -0.5, at most 0.5 | -0.1967 mV | ss_cold_bcs vcm=vdd | 0 of 2 | met |
| offset_systematic | ss_hot_wcs | at least -0.5, at most 0.5 | -0.217 mV | ss_hot_wcs vcm=0.95 | 0 of 2 | met |
| dac_phase_margin | ff_cold_high_bcs | at least 55 | 64.91 deg | ff_cold_high_bcs vcm=vdd | 0 of 2 | met |
| dac_phase_margin | ff_hot_high_wcs | at least 55 | 66.07 deg | ff_hot_high_wcs vcm=0.95 | 0 of 2 | met |
| dac_phase_margin | ff_hot_low_bcs | at least 55 | 61.87 deg | ff_hot_low_bcs vcm=0.95 | 0 of 2 | met |
| dac_phase_margin | fs_cold_bcs | at least 55 | 66.17 deg | fs_cold_bcs vcm=vdd | 0 of 2 | met |
| dac_phase_margin | fs_cold_wcs | at least 55 | 72.55 deg | fs_cold_wcs vcm=vdd | 0 of 2 | met |
| dac_phase_margin | fs_hot_bcs | at least 55 | 63.09 deg | fs_hot_bcs vcm=0.95 | 0 of 2 | met |
| dac_phase_margin | fs_hot_wcs | at least 55 | 69.5 deg | fs_hot_wcs vcm=0.95 | 0 of 2 | met |
| dac_phase_margin | sf_cold_bcs | at least 55 | 65.38 deg | sf_cold_bcs vcm=vdd | 0 of 2 | met |
| dac_phase_margin | sf_cold_wcs | at least 55 | 71.51 deg | sf_cold_wcs vcm=vdd | 0 of 2 | met |
| dac_phase_margin | sf_hot_bcs | at least 55 | 64.69 deg | sf_hot_bcs vcm=vdd | 0 of 2 | met |
| dac_phase_margin | sf_hot_wcs | at least 55 | 71.51 deg | sf_hot_wcs vcm=vdd | 0 of 2 | met |
| dac_phase_margin | ss_cold_bcs | at least 55 | 65.32 deg | ss_cold_bcs vcm=vdd | 0 of 2 | met |
| dac_phase_margin | ss_hot_wcs | at least 55 | 72.17 deg | ss_hot_wcs vcm=vdd | 0 of 2 | met |
| wakeup_slow_hot | ff_cold_high_bcs | at most 2 | 1.302 us | ff_cold_high_bcs temp=105 vcm=vdd | 0 of 2 | met |
| wakeup_slow_hot | ff_hot_high_wcs | at most 2 | 1.498 us | ff_hot_high_wcs temp=105 vcm=vdd | 0 of 2 | met |
| wakeup_slow_hot | ff_hot_low_bcs | at most 2 | 1.207 us | ff_hot_low_bcs temp=105 vcm=0.95 | 0 of 2 | met |
| wakeup_slow_hot | fs_cold_bcs | at most 2 | 1.283 us | fs_cold_bcs temp=105 vcm=0.95 | 0 of 2 | met |
| wakeup_slow_hot | fs_cold_wcs | at most 2 | 1.387 us | fs_cold_wcs temp=105 vcm=vdd | 0 of 2 | met |
| wakeup_slow_hot | fs_hot_bcs | at most 2 | 1.283 us | fs_hot_bcs temp=105 vcm=0.95 | 0 of 2 | met |
| wakeup_slow_hot | fs_hot_wcs | at most 2 | 1.387 us | fs_hot_wcs temp=105 vcm=vdd | 0 of 2 | met |
| wakeup_slow_hot | sf_cold_bcs | at most 2 | 1.292 us | sf_cold_bcs temp=105 vcm=0.95 | 0 of 2 | met |
| wakeup_slow_hot | sf_cold_wcs | at most 2 | 1.393 us | sf_cold_wcs temp=105 vcm=0.95 | 0 of 2 | met |
| wakeup_slow_hot | sf_hot_bcs | at most 2 | 1.292 us | sf_hot_bcs temp=105 vcm=0.95 | 0 of 2 | met |
| wakeup_slow_hot | sf_hot_wcs | at most 2 | 1.393 us | sf_hot_wcs temp=105 vcm=0.95 | 0 of 2 | met |
| wakeup_slow_hot | ss_cold_bcs | at most 2 | 1.377 us | ss_cold_bcs temp=105 vcm=0.95 | 0 of 2 | met |
| wakeup_slow_hot | ss_hot_wcs | at most 2 | 1.606 us | ss_hot_wcs temp=105 vcm=0.95 | 0 of 2 | met |
| wakeup_low_input | ff_cold_high_bcs | at most 2 | 1.365 us | ff_cold_high_bcs codes=1 vcm=vdd vsense=0.01 | 0 of 2 | met |
| wakeup_low_input | ff_hot_high_wcs | at most 2 | 1.397 us | ff_hot_high_wcs codes=1 vcm=vdd vsense=0.01 | 0 of 2 | met |
| wakeup_low_input | ff_hot_low_bcs | at most 2 | 1.336 us | ff_hot_low_bcs codes=1 vcm=vdd vsense=0.01 | 0 of 2 | met |
| wakeup_low_input | fs_cold_bcs | at most 2 | 1.396 us | fs_cold_bcs codes=1 vcm=vdd vsense=0.01 | 0 of 2 | met |
| wakeup_low_input | fs_cold_wcs | at most 2 | 1.464 us | fs_cold_wcs codes=1 vcm=vdd vsense=0.01 | 0 of 2 | met |
| wakeup_low_input | fs_hot_bcs | at most 2 | 1.343 us | fs_hot_bcs codes=1 vcm=vdd vsense=0.01 | 0 of 2 | met |
| wakeup_low_input | fs_hot_wcs | at most 2 | 1.277 us | fs_hot_wcs codes=1 vcm=0.95 vsense=0.01 | 0 of 2 | met |
| wakeup_low_input | sf_cold_bcs | at most 2 | 1.441 us | sf_cold_bcs codes=1 vcm=vdd vsense=0.01 | 0 of 2 | met |
| wakeup_low_input | sf_cold_wcs | at most 2 | 1.562 us | sf_cold_wcs codes=1 vcm=vdd vsense=0.01 | 0 of 2 | met |
| wakeup_low_input | sf_hot_bcs | at most 2 | 1.398 us | sf_hot_bcs codes=1 vcm=vdd vsense=0.01 | 0 of 2 | met |
| wakeup_low_input | sf_hot_wcs | at most 2 | 1.475 us | sf_hot_wcs codes=1 vcm=vdd vsense=0.01 | 0 of 2 | met |
| wakeup_low_input | ss_cold_bcs | at most 2 | 1.449 us | ss_cold_bcs codes=1 vcm=vdd vsense=0.01 | 0 of 2 | met |
| wakeup_low_input | ss_hot_wcs | at most 2 | 1.457 us | ss_hot_wcs codes=1 vcm=vdd vsense=0.01 | 0 of 2 | met |
| cin_s | ff_cold_high_bcs | at most 425 | 349.7 fF | ff_cold_high_bcs vcm=0.95 | 0 of 2 | met |
| cin_s | ff_hot_high_wcs | at most 425 | 365.7 fF | ff_hot_high_wcs vcm=0.95 | 0 of 2 | met |
| cin_s | ff_hot_low_bcs | at most 425 | 365.7 fF | ff_hot_low_bcs vcm=0.95 | 0 of 2 | met |
| cin_s | fs_cold_bcs | at most 425 | 347.3 fF | fs_cold_bcs vcm=0.95 | 0 of 2 | met |
| cin_s | fs_cold_wcs | at most 425 | 347.3 fF | fs_cold_wcs vcm=0.95 | 0 of 2 | met |
| cin_s | fs_hot_bcs | at most 425 | 362.1 fF | fs_hot_bcs vcm=0.95 | 0 of 2 | met |
| cin_s | fs_hot_wcs | at most 425 | 362.1 fF | fs_hot_wcs vcm=0.95 | 0 of 2 | met |
| cin_s | sf_cold_bcs | at most 425 | 348.8 fF | sf_cold_bcs vcm=0.95 | 0 of 2 | met |
| cin_s | sf_cold_wcs | at most 425 | 348.8 fF | sf_cold_wcs vcm=0.95 | 0 of 2 | met |
| cin_s | sf_hot_bcs | at most 425 | 364.4 fF | sf_hot_bcs vcm=0.95 | 0 of 2 | met |
| cin_s | sf_hot_wcs | at most 425 | 364.4 fF | sf_hot_wcs vcm=0.95 | 0 of 2 | met |
| cin_s | ss_cold_bcs | at most 425 | 346.6 fF | ss_cold_bcs vcm=0.95 | 0 of 2 | met |
| cin_s | ss_hot_wcs | at most 425 | 361.2 fF | ss_hot_wcs vcm=0.95 | 0 of 2 | met |
| mirror_pole | ff_cold_high_bcs | at least 5 | 6.739 MHz | ff_cold_high_bcs | 0 of 1 | met |
| mirror_pole | ff_hot_high_wcs | at least 5 | 5.733 MHz | ff_hot_high_wcs | 0 of 1 | met |
| mirror_pole | ff_hot_low_bcs | at least 5 | 5.733 MHz | ff_hot_low_bcs | 0 of 1 | met |
| mirror_pole | fs_cold_bcs | at least 5 | 6.78 MHz | fs_cold_bcs | 0 of 1 | met |
| mirror_pole | fs_cold_wcs | at least 5 | 6.78 MHz | fs_cold_wcs | 0 of 1 | met |
| mirror_pole | fs_hot_bcs | at least 5 | 5.771 MHz | fs_hot_bcs | 0 of 1 | met |
| mirror_pole | fs_hot_wcs | at least 5 | 5.771 MHz | fs_hot_wcs | 0 of 1 | met |
| mirror_pole | sf_cold_bcs | at least 5 | 6.863 MHz | sf_cold_bcs | 0 of 1 | met |
| mirror_pole | sf_cold_wcs | at least 5 | 6.863 MHz | sf_cold_wcs | 0 of 1 | met |
| mirror_pole | sf_hot_bcs | at least 5 | 5.848 MHz | sf_hot_bcs | 0 of 1 | met |
| mirror_pole | sf_hot_wcs | at least 5 | 5.848 MHz | sf_hot_wcs | 0 of 1 | met |
| mirror_pole | ss_cold_bcs | at least 5 | 6.904 MHz | ss_cold_bcs | 0 of 1 | met |
| mirror_pole | ss_hot_wcs | at least 5 | 5.886 MHz | ss_hot_wcs | 0 of 1 | met |
| gate_cap | ff_cold_high_bcs | at most 3.7 | 3.174 pF | ff_cold_high_bcs | 0 of 1 | met |
| gate_cap | ff_hot_high_wcs | at most 3.7 | 3.387 pF | ff_hot_high_wcs | 0 of 1 | met |
| gate_cap | ff_hot_low_bcs | at most 3.7 | 3.387 pF | ff_hot_low_bcs | 0 of 1 | met |
| gate_cap | fs_cold_bcs | at most 3.7 | 3.139 pF | fs_cold_bcs | 0 of 1 | met |
| gate_cap | fs_cold_wcs | at most 3.7 | 3.139 pF | fs_cold_wcs | 0 of 1 | met |
| gate_cap | fs_hot_bcs | at most 3.7 | 3.33 pF | fs_hot_bcs | 0 of 1 | met |
| gate_cap | fs_hot_wcs | at most 3.7 | 3.33 pF | fs_hot_wcs | 0 of 1 | met |
| gate_cap | sf_cold_bcs | at most 3.7 | 3.072 pF | sf_cold_bcs | 0 of 1 | met |
| gate_cap | sf_cold_wcs | at most 3.7 | 3.072 pF | sf_cold_wcs | 0 of 1 | met |
| gate_cap | sf_hot_bcs | at most 3.7 | 3.246 pF | sf_hot_bcs | 0 of 1 | met |
| gate_cap | sf_hot_wcs | at most 3.7 | 3.246 pF | sf_hot_wcs | 0 of 1 | met |
| gate_cap | ss_cold_bcs | at most 3.7 | 3.04 pF | ss_cold_bcs | 0 of 1 | met |
| gate_cap | ss_hot_wcs | at most 3.7 | 3.21 pF | ss_hot_wcs | 0 of 1 | met |

## Runs without a value

- row trim_range_pos, not measured: 1 of 26 runs gave no value: at sf_cold_wcs vcm=1.1 sample 2, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/caelis/spec/dac/sf_cold_wcs_vcm_1.1_sample_2/run.log
- row trim_range_neg, not measured: 1 of 26 runs gave no value: at sf_cold_wcs vcm=1.1 sample 2, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/caelis/spec/dac/sf_cold_wcs_vcm_1.1_sample_2/run.log
- row trim_step, not measured: 1 of 26 runs gave no value: at sf_cold_wcs vcm=1.1 sample 2, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/caelis/spec/dac/sf_cold_wcs_vcm_1.1_sample_2/run.log

## Every figure

| Row | Where | Value |
|---|---|---|
| gain_error | ss_cold_bcs vcm=0.95 | -0.45115 % |
| gain_error | ss_cold_bcs vcm=vdd | -0.38309 % |
| gain_error | ss_hot_wcs vcm=0.95 | -0.58017 % |
| gain_error | ss_hot_wcs vcm=vdd | -0.47048 % |
| gain_error | ff_hot_low_bcs vcm=0.95 | -0.60861 % |
| gain_error | ff_hot_low_bcs vcm=vdd | -0.54978 % |
| gain_error | ff_cold_high_bcs vcm=0.95 | -0.44832 % |
| gain_error | ff_cold_high_bcs vcm=vdd | -0.38467 % |
| gain_error | ff_hot_high_wcs vcm=0.95 | -0.50047 % |
| gain_error | ff_hot_high_wcs vcm=vdd | -0.43549 % |
| gain_error | sf_cold_wcs vcm=0.95 | -0.41287 % |
| gain_error | sf_cold_wcs vcm=vdd | -0.38121 % |
| gain_error | sf_hot_bcs vcm=0.95 | -0.64915 % |
| gain_error | sf_hot_bcs vcm=vdd | -0.54901 % |
| gain_error | sf_cold_bcs vcm=0.95 | -0.46431 % |
| gain_error | sf_cold_bcs vcm=vdd | -0.43276 % |
| gain_error | sf_hot_wcs vcm=0.95 | -0.58819 % |
| gain_error | sf_hot_wcs vcm=vdd | -0.49636 % |
| gain_error | fs_cold_wcs vcm=0.95 | -0.37475 % |
| gain_error | fs_cold_wcs vcm=vdd | -0.34143 % |
| gain_error | fs_hot_bcs vcm=0.95 | -0.58639 % |
| gain_error | fs_hot_bcs vcm=vdd | -0.51609 % |
| gain_error | fs_cold_bcs vcm=0.95 | -0.4293 % |
| gain_error | fs_cold_bcs vcm=vdd | -0.39009 % |
| gain_error | fs_hot_wcs vcm=0.95 | -0.52898 % |
| gain_error | fs_hot_wcs vcm=vdd | -0.46253 % |
| offset_untrimmed | ss_cold_bcs vcm=0.95 sample 1 | -0.21487 mV |
| offset_untrimmed | ss_cold_bcs vcm=0.95 sample 2 | 1.0139 mV |
| offset_untrimmed | ss_cold_bcs vcm=vdd sample 1 | -0.24146 mV |
| offset_untrimmed | ss_cold_bcs vcm=vdd sample 2 | 1.0031 mV |
| offset_untrimmed | ss_hot_wcs vcm=0.95 sample 1 | -0.13488 mV |
| offset_untrimmed | ss_hot_wcs vcm=0.95 sample 2 | 0.82357 mV |
| offset_untrimmed | ss_hot_wcs vcm=vdd sample 1 | -0.13702 mV |
| offset_untrimmed | ss_hot_wcs vcm=vdd sample 2 | 0.84049 mV |
| offset_untrimmed | ff_hot_low_bcs vcm=0.95 sample 1 | 0.10128 mV |
| offset_untrimmed | ff_hot_low_bcs vcm=0.95 sample 2 | 1.0805 mV |
| offset_untrimmed | ff_hot_low_bcs vcm=vdd sample 1 | 0.083375 mV |
| offset_untrimmed | ff_hot_low_bcs vcm=vdd sample 2 | 1.0792 mV |
| offset_untrimmed | ff_cold_high_bcs vcm=0.95 sample 1 | 0.17398 mV |
| offset_untrimmed | ff_cold_high_bcs vcm=0.95 sample 2 | 1.4144 mV |
| offset_untrimmed | ff_cold_high_bcs vcm=vdd sample 1 | 0.16615 mV |
| offset_untrimmed | ff_cold_high_bcs vcm=vdd sample 2 | 1.4458 mV |
| offset_untrimmed | ff_hot_high_wcs vcm=0.95 sample 1 | 0.24724 mV |
| offset_untrimmed | ff_hot_high_wcs vcm=0.95 sample 2 | 1.2103 mV |
| offset_untrimmed | ff_hot_high_wcs vcm=vdd sample 1 | 0.2352 mV |
| offset_untrimmed | ff_hot_high_wcs vcm=vdd sample 2 | 1.2342 mV |
| offset_untrimmed | sf_cold_wcs vcm=0.95 sample 1 | -0.11621 mV |
| offset_untrimmed | sf_cold_wcs vcm=0.95 sample 2 | 1.1263 mV |
| offset_untrimmed | sf_cold_wcs vcm=vdd sample 1 | -0.11427 mV |
| offset_untrimmed | sf_cold_wcs vcm=vdd sample 2 | 1.1441 mV |
| offset_untrimmed | sf_hot_bcs vcm=0.95 sample 1 | -0.010383 mV |
| offset_untrimmed | sf_hot_bcs vcm=0.95 sample 2 | 0.95555 mV |
| offset_untrimmed | sf_hot_bcs vcm=vdd sample 1 | -0.0077114 mV |
| offset_untrimmed | sf_hot_bcs vcm=vdd sample 2 | 0.97536 mV |
| offset_untrimmed | sf_cold_bcs vcm=0.95 sample 1 | -0.12353 mV |
| offset_untrimmed | sf_cold_bcs vcm=0.95 sample 2 | 1.1188 mV |
| offset_untrimmed | sf_cold_bcs vcm=vdd sample 1 | -0.12148 mV |
| offset_untrimmed | sf_cold_bcs vcm=vdd sample 2 | 1.1367 mV |
| offset_untrimmed | sf_hot_wcs vcm=0.95 sample 1 | -0.0012589 mV |
| offset_untrimmed | sf_hot_wcs vcm=0.95 sample 2 | 0.96477 mV |
| offset_untrimmed | sf_hot_wcs vcm=vdd sample 1 | 0.0017877 mV |
| offset_untrimmed | sf_hot_wcs vcm=vdd sample 2 | 0.98488 mV |
| offset_untrimmed | fs_cold_wcs vcm=0.95 sample 1 | -0.045553 mV |
| offset_untrimmed | fs_cold_wcs vcm=0.95 sample 2 | 1.2004 mV |
| offset_untrimmed | fs_cold_wcs vcm=vdd sample 1 | -0.078444 mV |
| offset_untrimmed | fs_cold_wcs vcm=vdd sample 2 | 1.1844 mV |
| offset_untrimmed | fs_hot_bcs vcm=0.95 sample 1 | 0.0157 mV |
| offset_untrimmed | fs_hot_bcs vcm=0.95 sample 2 | 0.98803 mV |
| offset_untrimmed | fs_hot_bcs vcm=vdd sample 1 | -0.011771 mV |
| offset_untrimmed | fs_hot_bcs vcm=vdd sample 2 | 0.9792 mV |
| offset_untrimmed | fs_cold_bcs vcm=0.95 sample 1 | -0.051326 mV |
| offset_untrimmed | fs_cold_bcs vcm=0.95 sample 2 | 1.1947 mV |
| offset_untrimmed | fs_cold_bcs vcm=vdd sample 1 | -0.085782 mV |
| offset_untrimmed | fs_cold_bcs vcm=vdd sample 2 | 1.1769 mV |
| offset_untrimmed | fs_hot_wcs vcm=0.95 sample 1 | 0.024869 mV |
| offset_untrimmed | fs_hot_wcs vcm=0.95 sample 2 | 0.99728 mV |
| offset_untrimmed | fs_hot_wcs vcm=vdd sample 1 | -0.0027035 mV |
| offset_untrimmed | fs_hot_wcs vcm=vdd sample 2 | 0.98832 mV |
| wakeup | ss_cold_bcs vcm=0.95 | 1.5132 us |
| wakeup | ss_cold_bcs vcm=vdd | 1.5567 us |
| wakeup | ss_hot_wcs vcm=0.95 | 1.6055 us |
| wakeup | ss_hot_wcs vcm=vdd | 1.5396 us |
| wakeup | ff_hot_low_bcs vcm=0.95 | 1.2071 us |
| wakeup | ff_hot_low_bcs vcm=vdd | 1.1897 us |
| wakeup | ff_cold_high_bcs vcm=0.95 | 1.1394 us |
| wakeup | ff_cold_high_bcs vcm=vdd | 1.2096 us |
| wakeup | ff_hot_high_wcs vcm=0.95 | 1.1726 us |
| wakeup | ff_hot_high_wcs vcm=vdd | 1.4983 us |
| wakeup | sf_cold_wcs vcm=0.95 | 1.338 us |
| wakeup | sf_cold_wcs vcm=vdd | 1.3668 us |
| wakeup | sf_hot_bcs vcm=0.95 | 1.2918 us |
| wakeup | sf_hot_bcs vcm=vdd | 1.2727 us |
| wakeup | sf_cold_bcs vcm=0.95 | 1.4489 us |
| wakeup | sf_cold_bcs vcm=vdd | 1.4866 us |
| wakeup | sf_hot_wcs vcm=0.95 | 1.3927 us |
| wakeup | sf_hot_wcs vcm=vdd | 1.3575 us |
| wakeup | fs_cold_wcs vcm=0.95 | 1.4955 us |
| wakeup | fs_cold_wcs vcm=vdd | 1.4995 us |
| wakeup | fs_hot_bcs vcm=0.95 | 1.2835 us |
| wakeup | fs_hot_bcs vcm=vdd | 1.2741 us |
| wakeup | fs_cold_bcs vcm=0.95 | 1.2994 us |
| wakeup | fs_cold_bcs vcm=vdd | 1.3313 us |
| wakeup | fs_hot_wcs vcm=0.95 | 1.1735 us |
| wakeup | fs_hot_wcs vcm=vdd | 1.3867 us |
| phase_margin | ss_cold_bcs vcm=0.95 vsense=0.01 | 80.163 deg |
| phase_margin | ss_cold_bcs vcm=0.95 vsense=0.05 | 71.932 deg |
| phase_margin | ss_cold_bcs vcm=vdd vsense=0.01 | 79.969 deg |
| phase_margin | ss_cold_bcs vcm=vdd vsense=0.05 | 70.924 deg |
| phase_margin | ss_hot_wcs vcm=0.95 vsense=0.01 | 82.243 deg |
| phase_margin | ss_hot_wcs vcm=0.95 vsense=0.05 | 73.161 deg |
| phase_margin | ss_hot_wcs vcm=vdd vsense=0.01 | 82.073 deg |
| phase_margin | ss_hot_wcs vcm=vdd vsense=0.05 | 71.165 deg |
| phase_margin | ff_hot_low_bcs vcm=0.95 vsense=0.01 | 80.088 deg |
| phase_margin | ff_hot_low_bcs vcm=0.95 vsense=0.05 | 66.696 deg |
| phase_margin | ff_hot_low_bcs vcm=vdd vsense=0.01 | 80.126 deg |
| phase_margin | ff_hot_low_bcs vcm=vdd vsense=0.05 | 65.233 deg |
| phase_margin | ff_cold_high_bcs vcm=0.95 vsense=0.01 | 79.197 deg |
| phase_margin | ff_cold_high_bcs vcm=0.95 vsense=0.05 | 70.118 deg |
| phase_margin | ff_cold_high_bcs vcm=vdd vsense=0.01 | 79.158 deg |
| phase_margin | ff_cold_high_bcs vcm=vdd vsense=0.05 | 66.255 deg |
| phase_margin | ff_hot_high_wcs vcm=0.95 vsense=0.01 | 81.495 deg |
| phase_margin | ff_hot_high_wcs vcm=0.95 vsense=0.05 | 70.238 deg |
| phase_margin | ff_hot_high_wcs vcm=vdd vsense=0.01 | 81.649 deg |
| phase_margin | ff_hot_high_wcs vcm=vdd vsense=0.05 | 68.48 deg |
| phase_margin | sf_cold_wcs vcm=0.95 vsense=0.01 | 81.819 deg |
| phase_margin | sf_cold_wcs vcm=0.95 vsense=0.05 | 74.295 deg |
| phase_margin | sf_cold_wcs vcm=vdd vsense=0.01 | 81.679 deg |
| phase_margin | sf_cold_wcs vcm=vdd vsense=0.05 | 72.291 deg |
| phase_margin | sf_hot_bcs vcm=0.95 vsense=0.01 | 80.376 deg |
| phase_margin | sf_hot_bcs vcm=0.95 vsense=0.05 | 67.88 deg |
| phase_margin | sf_hot_bcs vcm=vdd vsense=0.01 | 80.264 deg |
| phase_margin | sf_hot_bcs vcm=vdd vsense=0.05 | 65.904 deg |
| phase_margin | sf_cold_bcs vcm=0.95 vsense=0.01 | 79.998 deg |
| phase_margin | sf_cold_bcs vcm=0.95 vsense=0.05 | 71.348 deg |
| phase_margin | sf_cold_bcs vcm=vdd vsense=0.01 | 79.841 deg |
| phase_margin | sf_cold_bcs vcm=vdd vsense=0.05 | 68.605 deg |
| phase_margin | sf_hot_wcs vcm=0.95 vsense=0.01 | 82.112 deg |
| phase_margin | sf_hot_wcs vcm=0.95 vsense=0.05 | 71.287 deg |
| phase_margin | sf_hot_wcs vcm=vdd vsense=0.01 | 82.015 deg |
| phase_margin | sf_hot_wcs vcm=vdd vsense=0.05 | 69.897 deg |
| phase_margin | fs_cold_wcs vcm=0.95 vsense=0.01 | 81.692 deg |
| phase_margin | fs_cold_wcs vcm=0.95 vsense=0.05 | 74.488 deg |
| phase_margin | fs_cold_wcs vcm=vdd vsense=0.01 | 81.561 deg |
| phase_margin | fs_cold_wcs vcm=vdd vsense=0.05 | 73.232 deg |
| phase_margin | fs_hot_bcs vcm=0.95 vsense=0.01 | 80.258 deg |
| phase_margin | fs_hot_bcs vcm=0.95 vsense=0.05 | 69.523 deg |
| phase_margin | fs_hot_bcs vcm=vdd vsense=0.01 | 80.154 deg |
| phase_margin | fs_hot_bcs vcm=vdd vsense=0.05 | 66.734 deg |
| phase_margin | fs_cold_bcs vcm=0.95 vsense=0.01 | 79.854 deg |
| phase_margin | fs_cold_bcs vcm=0.95 vsense=0.05 | 71.542 deg |
| phase_margin | fs_cold_bcs vcm=vdd vsense=0.01 | 79.708 deg |
| phase_margin | fs_cold_bcs vcm=vdd vsense=0.05 | 70.107 deg |
| phase_margin | fs_hot_wcs vcm=0.95 vsense=0.01 | 82.006 deg |
| phase_margin | fs_hot_wcs vcm=0.95 vsense=0.05 | 72.408 deg |
| phase_margin | fs_hot_wcs vcm=vdd vsense=0.01 | 81.906 deg |
| phase_margin | fs_hot_wcs vcm=vdd vsense=0.05 | 70.38 deg |
| iq_on | ss_cold_bcs vcm=0.95 | 31.625 uA |
| iq_on | ss_cold_bcs vcm=vdd | 31.373 uA |
| iq_on | ss_hot_wcs vcm=0.95 | 44.568 uA |
| iq_on | ss_hot_wcs vcm=vdd | 44.209 uA |
| iq_on | ff_hot_low_bcs vcm=0.95 | 47.594 uA |
| iq_on | ff_hot_low_bcs vcm=vdd | 47.105 uA |
| iq_on | ff_cold_high_bcs vcm=0.95 | 37.536 uA |
| iq_on | ff_cold_high_bcs vcm=vdd | 36.499 uA |
| iq_on | ff_hot_high_wcs vcm=0.95 | 50.939 uA |
| iq_on | ff_hot_high_wcs vcm=vdd | 49.802 uA |
| iq_on | sf_cold_wcs vcm=0.95 | 32.617 uA |
| iq_on | sf_cold_wcs vcm=vdd | 32.233 uA |
| iq_on | sf_hot_bcs vcm=0.95 | 45.703 uA |
| iq_on | sf_hot_bcs vcm=vdd | 45.257 uA |
| iq_on | sf_cold_bcs vcm=0.95 | 32.624 uA |
| iq_on | sf_cold_bcs vcm=vdd | 32.248 uA |
| iq_on | sf_hot_wcs vcm=0.95 | 45.686 uA |
| iq_on | sf_hot_wcs vcm=vdd | 45.231 uA |
| iq_on | fs_cold_wcs vcm=0.95 | 33.306 uA |
| iq_on | fs_cold_wcs vcm=vdd | 32.995 uA |
| iq_on | fs_hot_bcs vcm=0.95 | 46.438 uA |
| iq_on | fs_hot_bcs vcm=vdd | 46.031 uA |
| iq_on | fs_cold_bcs vcm=0.95 | 33.308 uA |
| iq_on | fs_cold_bcs vcm=vdd | 33.005 uA |
| iq_on | fs_hot_wcs vcm=0.95 | 46.427 uA |
| iq_on | fs_hot_wcs vcm=vdd | 46.009 uA |
| iq_off | ss_cold_bcs vcm=0.95 | 0.18004 nA |
| iq_off | ss_cold_bcs vcm=vdd | 0.18289 nA |
| iq_off | ss_hot_wcs vcm=0.95 | 19.129 nA |
| iq_off | ss_hot_wcs vcm=vdd | 21.031 nA |
| iq_off | ff_hot_low_bcs vcm=0.95 | 161.82 nA |
| iq_off | ff_hot_low_bcs vcm=vdd | 164.44 nA |
| iq_off | ff_cold_high_bcs vcm=0.95 | 8.1164 nA |
| iq_off | ff_cold_high_bcs vcm=vdd | 8.2566 nA |
| iq_off | ff_hot_high_wcs vcm=0.95 | 181.85 nA |
| iq_off | ff_hot_high_wcs vcm=vdd | 189.38 nA |
| iq_off | sf_cold_wcs vcm=0.95 | 1.0231 nA |
| iq_off | sf_cold_wcs vcm=vdd | 1.0377 nA |
| iq_off | sf_hot_bcs vcm=0.95 | 60.922 nA |
| iq_off | sf_hot_bcs vcm=vdd | 63.122 nA |
| iq_off | sf_cold_bcs vcm=0.95 | 1.0231 nA |
| iq_off | sf_cold_bcs vcm=vdd | 1.0378 nA |
| iq_off | sf_hot_wcs vcm=0.95 | 60.919 nA |
| iq_off | sf_hot_wcs vcm=vdd | 63.119 nA |
| iq_off | fs_cold_wcs vcm=0.95 | 1.1432 nA |
| iq_off | fs_cold_wcs vcm=vdd | 1.153 nA |
| iq_off | fs_hot_bcs vcm=0.95 | 50.091 nA |
| iq_off | fs_hot_bcs vcm=vdd | 52.22 nA |
| iq_off | fs_cold_bcs vcm=0.95 | 1.1432 nA |
| iq_off | fs_cold_bcs vcm=vdd | 1.1529 nA |
| iq_off | fs_hot_wcs vcm=0.95 | 50.091 nA |
| iq_off | fs_hot_wcs vcm=vdd | 52.22 nA |
| junction_wake | ss_cold_bcs vcm=0.95 | 0.20022 V |
| junction_wake | ss_cold_bcs vcm=vdd | 0.20019 V |
| junction_wake | ss_hot_wcs vcm=0.95 | 0.16739 V |
| junction_wake | ss_hot_wcs vcm=vdd | 0.16735 V |
| junction_wake | ff_hot_low_bcs vcm=0.95 | 0.13629 V |
| junction_wake | ff_hot_low_bcs vcm=vdd | 0.13626 V |
| junction_wake | ff_cold_high_bcs vcm=0.95 | 0.19855 V |
| junction_wake | ff_cold_high_bcs vcm=vdd | 0.19848 V |
| junction_wake | ff_hot_high_wcs vcm=0.95 | 0.14929 V |
| junction_wake | ff_hot_high_wcs vcm=vdd | 0.14922 V |
| junction_wake | sf_cold_wcs vcm=0.95 | 0.18272 V |
| junction_wake | sf_cold_wcs vcm=vdd | 0.18268 V |
| junction_wake | sf_hot_bcs vcm=0.95 | 0.14479 V |
| junction_wake | sf_hot_bcs vcm=vdd | 0.14475 V |
| junction_wake | sf_cold_bcs vcm=0.95 | 0.18498 V |
| junction_wake | sf_cold_bcs vcm=vdd | 0.18496 V |
| junction_wake | sf_hot_wcs vcm=0.95 | 0.14277 V |
| junction_wake | sf_hot_wcs vcm=vdd | 0.14272 V |
| junction_wake | fs_cold_wcs vcm=0.95 | 0.19511 V |
| junction_wake | fs_cold_wcs vcm=vdd | 0.19507 V |
| junction_wake | fs_hot_bcs vcm=0.95 | 0.16392 V |
| junction_wake | fs_hot_bcs vcm=vdd | 0.16389 V |
| junction_wake | fs_cold_bcs vcm=0.95 | 0.19705 V |
| junction_wake | fs_cold_bcs vcm=vdd | 0.19701 V |
| junction_wake | fs_hot_wcs vcm=0.95 | 0.16206 V |
| junction_wake | fs_hot_wcs vcm=vdd | 0.16203 V |
| junction_step | ss_cold_bcs vcm=0.95 | 0.21425 V |
| junction_step | ss_cold_bcs vcm=vdd | 0.21425 V |
| junction_step | ss_hot_wcs vcm=0.95 | 0.16738 V |
| junction_step | ss_hot_wcs vcm=vdd | 0.16734 V |
| junction_step | ff_hot_low_bcs vcm=0.95 | 0.13629 V |
| junction_step | ff_hot_low_bcs vcm=vdd | 0.13626 V |
| junction_step | ff_cold_high_bcs vcm=0.95 | 0.19855 V |
| junction_step | ff_cold_high_bcs vcm=vdd | 0.19848 V |
| junction_step | ff_hot_high_wcs vcm=0.95 | 0.14929 V |
| junction_step | ff_hot_high_wcs vcm=vdd | 0.14922 V |
| junction_step | sf_cold_wcs vcm=0.95 | 0.18271 V |
| junction_step | sf_cold_wcs vcm=vdd | 0.18267 V |
| junction_step | sf_hot_bcs vcm=0.95 | 0.1448 V |
| junction_step | sf_hot_bcs vcm=vdd | 0.14475 V |
| junction_step | sf_cold_bcs vcm=0.95 | 0.18498 V |
| junction_step | sf_cold_bcs vcm=vdd | 0.18495 V |
| junction_step | sf_hot_wcs vcm=0.95 | 0.14276 V |
| junction_step | sf_hot_wcs vcm=vdd | 0.14273 V |
| junction_step | fs_cold_wcs vcm=0.95 | 0.19509 V |
| junction_step | fs_cold_wcs vcm=vdd | 0.19506 V |
| junction_step | fs_hot_bcs vcm=0.95 | 0.16392 V |
| junction_step | fs_hot_bcs vcm=vdd | 0.16388 V |
| junction_step | fs_cold_bcs vcm=0.95 | 0.19703 V |
| junction_step | fs_cold_bcs vcm=vdd | 0.19699 V |
| junction_step | fs_hot_wcs vcm=0.95 | 0.16206 V |
| junction_step | fs_hot_wcs vcm=vdd | 0.16202 V |
| trim_monotonic | ss_cold_bcs vcm=0.95 sample 1 | 0.74344 mV |
| trim_monotonic | ss_cold_bcs vcm=0.95 sample 2 | 0.77718 mV |
| trim_monotonic | ss_cold_bcs vcm=vdd sample 1 | 0.76899 mV |
| trim_monotonic | ss_cold_bcs vcm=vdd sample 2 | 0.80387 mV |
| trim_monotonic | ss_hot_wcs vcm=0.95 sample 1 | 0.99697 mV |
| trim_monotonic | ss_hot_wcs vcm=0.95 sample 2 | 1.0275 mV |
| trim_monotonic | ss_hot_wcs vcm=vdd sample 1 | 1.0245 mV |
| trim_monotonic | ss_hot_wcs vcm=vdd sample 2 | 1.0559 mV |
| trim_monotonic | ff_hot_low_bcs vcm=0.95 sample 1 | 0.99179 mV |
| trim_monotonic | ff_hot_low_bcs vcm=0.95 sample 2 | 1.0195 mV |
| trim_monotonic | ff_hot_low_bcs vcm=vdd sample 1 | 1.0191 mV |
| trim_monotonic | ff_hot_low_bcs vcm=vdd sample 2 | 1.0472 mV |
| trim_monotonic | ff_cold_high_bcs vcm=0.95 sample 1 | 0.73517 mV |
| trim_monotonic | ff_cold_high_bcs vcm=0.95 sample 2 | 0.76973 mV |
| trim_monotonic | ff_cold_high_bcs vcm=vdd sample 1 | 0.79344 mV |
| trim_monotonic | ff_cold_high_bcs vcm=vdd sample 2 | 0.83061 mV |
| trim_monotonic | ff_hot_high_wcs vcm=0.95 sample 1 | 0.96885 mV |
| trim_monotonic | ff_hot_high_wcs vcm=0.95 sample 2 | 0.99627 mV |
| trim_monotonic | ff_hot_high_wcs vcm=vdd sample 1 | 1.0311 mV |
| trim_monotonic | ff_hot_high_wcs vcm=vdd sample 2 | 1.06 mV |
| trim_monotonic | sf_cold_wcs vcm=0.95 sample 1 | 0.75187 mV |
| trim_monotonic | sf_cold_wcs vcm=0.95 sample 2 | 0.78656 mV |
| trim_monotonic | sf_cold_wcs vcm=vdd sample 1 | 0.77496 mV |
| trim_monotonic | sf_cold_wcs vcm=vdd sample 2 | 0.81076 mV |
| trim_monotonic | sf_hot_bcs vcm=0.95 sample 1 | 0.99687 mV |
| trim_monotonic | sf_hot_bcs vcm=0.95 sample 2 | 1.0284 mV |
| trim_monotonic | sf_hot_bcs vcm=vdd sample 1 | 1.0219 mV |
| trim_monotonic | sf_hot_bcs vcm=vdd sample 2 | 1.0543 mV |
| trim_monotonic | sf_cold_bcs vcm=0.95 sample 1 | 0.7519 mV |
| trim_monotonic | sf_cold_bcs vcm=0.95 sample 2 | 0.78659 mV |
| trim_monotonic | sf_cold_bcs vcm=vdd sample 1 | 0.775 mV |
| trim_monotonic | sf_cold_bcs vcm=vdd sample 2 | 0.81079 mV |
| trim_monotonic | sf_hot_wcs vcm=0.95 sample 1 | 0.99681 mV |
| trim_monotonic | sf_hot_wcs vcm=0.95 sample 2 | 1.0284 mV |
| trim_monotonic | sf_hot_wcs vcm=vdd sample 1 | 1.0219 mV |
| trim_monotonic | sf_hot_wcs vcm=vdd sample 2 | 1.0543 mV |
| trim_monotonic | fs_cold_wcs vcm=0.95 sample 1 | 0.7495 mV |
| trim_monotonic | fs_cold_wcs vcm=0.95 sample 2 | 0.78482 mV |
| trim_monotonic | fs_cold_wcs vcm=vdd sample 1 | 0.77669 mV |
| trim_monotonic | fs_cold_wcs vcm=vdd sample 2 | 0.8131 mV |
| trim_monotonic | fs_hot_bcs vcm=0.95 sample 1 | 0.9981 mV |
| trim_monotonic | fs_hot_bcs vcm=0.95 sample 2 | 1.0341 mV |
| trim_monotonic | fs_hot_bcs vcm=vdd sample 1 | 1.0266 mV |
| trim_monotonic | fs_hot_bcs vcm=vdd sample 2 | 1.0637 mV |
| trim_monotonic | fs_cold_bcs vcm=0.95 sample 1 | 0.74952 mV |
| trim_monotonic | fs_cold_bcs vcm=0.95 sample 2 | 0.78484 mV |
| trim_monotonic | fs_cold_bcs vcm=vdd sample 1 | 0.77673 mV |
| trim_monotonic | fs_cold_bcs vcm=vdd sample 2 | 0.81314 mV |
| trim_monotonic | fs_hot_wcs vcm=0.95 sample 1 | 0.99806 mV |
| trim_monotonic | fs_hot_wcs vcm=0.95 sample 2 | 1.0341 mV |
| trim_monotonic | fs_hot_wcs vcm=vdd sample 1 | 1.0266 mV |
| trim_monotonic | fs_hot_wcs vcm=vdd sample 2 | 1.0636 mV |
| function_typ | ss_cold_bcs vcm=0.95 | 296.55 mV |
| function_typ | ss_cold_bcs vcm=vdd | 296.45 mV |
| function_typ | ss_hot_wcs vcm=0.95 | 295.62 mV |
| function_typ | ss_hot_wcs vcm=vdd | 295.92 mV |
| function_typ | ff_hot_low_bcs vcm=0.95 | 298.36 mV |
| function_typ | ff_hot_low_bcs vcm=vdd | 298.33 mV |
| function_typ | ff_cold_high_bcs vcm=0.95 | 301.07 mV |
| function_typ | ff_cold_high_bcs vcm=vdd | 301.28 mV |
| function_typ | ff_hot_high_wcs vcm=0.95 | 300.42 mV |
| function_typ | ff_hot_high_wcs vcm=vdd | 300.51 mV |
| function_typ | sf_cold_wcs vcm=0.95 | 297.81 mV |
| function_typ | sf_cold_wcs vcm=vdd | 297.99 mV |
| function_typ | sf_hot_bcs vcm=0.95 | 296.93 mV |
| function_typ | sf_hot_bcs vcm=vdd | 297.28 mV |
| function_typ | sf_cold_bcs vcm=0.95 | 297.57 mV |
| function_typ | sf_cold_bcs vcm=vdd | 297.74 mV |
| function_typ | sf_hot_wcs vcm=0.95 | 297.22 mV |
| function_typ | sf_hot_wcs vcm=vdd | 297.55 mV |
| function_typ | fs_cold_wcs vcm=0.95 | 298.77 mV |
| function_typ | fs_cold_wcs vcm=vdd | 298.49 mV |
| function_typ | fs_hot_bcs vcm=0.95 | 297.38 mV |
| function_typ | fs_hot_bcs vcm=vdd | 297.29 mV |
| function_typ | fs_cold_bcs vcm=0.95 | 298.54 mV |
| function_typ | fs_cold_bcs vcm=vdd | 298.26 mV |
| function_typ | fs_hot_wcs vcm=0.95 | 297.66 mV |
| function_typ | fs_hot_wcs vcm=vdd | 297.56 mV |
| function_corners | ss_cold_bcs vcm=0.95 | 595.28 mV |
| function_corners | ss_cold_bcs vcm=vdd | 595.42 mV |
| function_corners | ss_hot_wcs vcm=0.95 | 594.06 mV |
| function_corners | ss_hot_wcs vcm=vdd | 594.71 mV |
| function_corners | ff_hot_low_bcs vcm=0.95 | 596.75 mV |
| function_corners | ff_hot_low_bcs vcm=vdd | 596.93 mV |
| function_corners | ff_cold_high_bcs vcm=0.95 | 599.84 mV |
| function_corners | ff_cold_high_bcs vcm=vdd | 600.24 mV |
| function_corners | ff_hot_high_wcs vcm=0.95 | 599.09 mV |
| function_corners | ff_hot_high_wcs vcm=vdd | 599.44 mV |
| function_corners | sf_cold_wcs vcm=0.95 | 596.71 mV |
| function_corners | sf_cold_wcs vcm=vdd | 596.96 mV |
| function_corners | sf_hot_bcs vcm=0.95 | 595.18 mV |
| function_corners | sf_hot_bcs vcm=vdd | 595.85 mV |
| function_corners | sf_cold_bcs vcm=0.95 | 596.31 mV |
| function_corners | sf_cold_bcs vcm=vdd | 596.57 mV |
| function_corners | sf_hot_wcs vcm=0.95 | 595.65 mV |
| function_corners | sf_hot_wcs vcm=vdd | 596.28 mV |
| function_corners | fs_cold_wcs vcm=0.95 | 597.73 mV |
| function_corners | fs_cold_wcs vcm=vdd | 597.59 mV |
| function_corners | fs_hot_bcs vcm=0.95 | 595.83 mV |
| function_corners | fs_hot_bcs vcm=vdd | 595.95 mV |
| function_corners | fs_cold_bcs vcm=0.95 | 597.34 mV |
| function_corners | fs_cold_bcs vcm=vdd | 597.22 mV |
| function_corners | fs_hot_wcs vcm=0.95 | 596.28 mV |
| function_corners | fs_hot_wcs vcm=vdd | 596.38 mV |
| wakeup_stretch | ss_cold_bcs vcm=0.95 | 1.5132 us |
| wakeup_stretch | ss_cold_bcs vcm=vdd | 1.5567 us |
| wakeup_stretch | ss_hot_wcs vcm=0.95 | 1.6055 us |
| wakeup_stretch | ss_hot_wcs vcm=vdd | 1.5396 us |
| wakeup_stretch | ff_hot_low_bcs vcm=0.95 | 1.2071 us |
| wakeup_stretch | ff_hot_low_bcs vcm=vdd | 1.1897 us |
| wakeup_stretch | ff_cold_high_bcs vcm=0.95 | 1.1394 us |
| wakeup_stretch | ff_cold_high_bcs vcm=vdd | 1.2096 us |
| wakeup_stretch | ff_hot_high_wcs vcm=0.95 | 1.1726 us |
| wakeup_stretch | ff_hot_high_wcs vcm=vdd | 1.4983 us |
| wakeup_stretch | sf_cold_wcs vcm=0.95 | 1.338 us |
| wakeup_stretch | sf_cold_wcs vcm=vdd | 1.3668 us |
| wakeup_stretch | sf_hot_bcs vcm=0.95 | 1.2918 us |
| wakeup_stretch | sf_hot_bcs vcm=vdd | 1.2727 us |
| wakeup_stretch | sf_cold_bcs vcm=0.95 | 1.4489 us |
| wakeup_stretch | sf_cold_bcs vcm=vdd | 1.4866 us |
| wakeup_stretch | sf_hot_wcs vcm=0.95 | 1.3927 us |
| wakeup_stretch | sf_hot_wcs vcm=vdd | 1.3575 us |
| wakeup_stretch | fs_cold_wcs vcm=0.95 | 1.4955 us |
| wakeup_stretch | fs_cold_wcs vcm=vdd | 1.4995 us |
| wakeup_stretch | fs_hot_bcs vcm=0.95 | 1.2835 us |
| wakeup_stretch | fs_hot_bcs vcm=vdd | 1.2741 us |
| wakeup_stretch | fs_cold_bcs vcm=0.95 | 1.2994 us |
| wakeup_stretch | fs_cold_bcs vcm=vdd | 1.3313 us |
| wakeup_stretch | fs_hot_wcs vcm=0.95 | 1.1735 us |
| wakeup_stretch | fs_hot_wcs vcm=vdd | 1.3867 us |
| offset_systematic | ss_cold_bcs vcm=0.95 | -0.17341 mV |
| offset_systematic | ss_cold_bcs vcm=vdd | -0.19666 mV |
| offset_systematic | ss_hot_wcs vcm=0.95 | -0.21697 mV |
| offset_systematic | ss_hot_wcs vcm=vdd | -0.21624 mV |
| offset_systematic | ff_hot_low_bcs vcm=0.95 | 0.022707 mV |
| offset_systematic | ff_hot_low_bcs vcm=vdd | 0.0064236 mV |
| offset_systematic | ff_cold_high_bcs vcm=0.95 | 0.20667 mV |
| offset_systematic | ff_cold_high_bcs vcm=vdd | 0.20787 mV |
| offset_systematic | ff_hot_high_wcs vcm=0.95 | 0.16681 mV |
| offset_systematic | ff_hot_high_wcs vcm=vdd | 0.15962 mV |
| offset_systematic | sf_cold_wcs vcm=0.95 | -0.074275 mV |
| offset_systematic | sf_cold_wcs vcm=vdd | -0.068877 mV |
| offset_systematic | sf_hot_bcs vcm=0.95 | -0.088262 mV |
| offset_systematic | sf_hot_bcs vcm=vdd | -0.08308 mV |
| offset_systematic | sf_cold_bcs vcm=0.95 | -0.081562 mV |
| offset_systematic | sf_cold_bcs vcm=vdd | -0.076052 mV |
| offset_systematic | sf_hot_wcs vcm=0.95 | -0.079178 mV |
| offset_systematic | sf_hot_wcs vcm=vdd | -0.073623 mV |
| offset_systematic | fs_cold_wcs vcm=0.95 | -0.0065893 mV |
| offset_systematic | fs_cold_wcs vcm=vdd | -0.035411 mV |
| offset_systematic | fs_hot_bcs vcm=0.95 | -0.065203 mV |
| offset_systematic | fs_hot_bcs vcm=vdd | -0.090195 mV |
| offset_systematic | fs_cold_bcs vcm=0.95 | -0.012321 mV |
| offset_systematic | fs_cold_bcs vcm=vdd | -0.042715 mV |
| offset_systematic | fs_hot_wcs vcm=0.95 | -0.05606 mV |
| offset_systematic | fs_hot_wcs vcm=vdd | -0.081176 mV |
| dac_phase_margin | ss_cold_bcs vcm=0.95 | 65.364 deg |
| dac_phase_margin | ss_cold_bcs vcm=vdd | 65.323 deg |
| dac_phase_margin | ss_hot_wcs vcm=0.95 | 72.231 deg |
| dac_phase_margin | ss_hot_wcs vcm=vdd | 72.167 deg |
| dac_phase_margin | ff_hot_low_bcs vcm=0.95 | 61.872 deg |
| dac_phase_margin | ff_hot_low_bcs vcm=vdd | 61.887 deg |
| dac_phase_margin | ff_cold_high_bcs vcm=0.95 | 65.04 deg |
| dac_phase_margin | ff_cold_high_bcs vcm=vdd | 64.911 deg |
| dac_phase_margin | ff_hot_high_wcs vcm=0.95 | 66.072 deg |
| dac_phase_margin | ff_hot_high_wcs vcm=vdd | 66.127 deg |
| dac_phase_margin | sf_cold_wcs vcm=0.95 | 71.624 deg |
| dac_phase_margin | sf_cold_wcs vcm=vdd | 71.507 deg |
| dac_phase_margin | sf_hot_bcs vcm=0.95 | 64.708 deg |
| dac_phase_margin | sf_hot_bcs vcm=vdd | 64.687 deg |
| dac_phase_margin | sf_cold_bcs vcm=0.95 | 65.518 deg |
| dac_phase_margin | sf_cold_bcs vcm=vdd | 65.384 deg |
| dac_phase_margin | sf_hot_wcs vcm=0.95 | 71.53 deg |
| dac_phase_margin | sf_hot_wcs vcm=vdd | 71.515 deg |
| dac_phase_margin | fs_cold_wcs vcm=0.95 | 72.642 deg |
| dac_phase_margin | fs_cold_wcs vcm=vdd | 72.546 deg |
| dac_phase_margin | fs_hot_bcs vcm=0.95 | 63.087 deg |
| dac_phase_margin | fs_hot_bcs vcm=vdd | 63.09 deg |
| dac_phase_margin | fs_cold_bcs vcm=0.95 | 66.254 deg |
| dac_phase_margin | fs_cold_bcs vcm=vdd | 66.168 deg |
| dac_phase_margin | fs_hot_wcs vcm=0.95 | 69.499 deg |
| dac_phase_margin | fs_hot_wcs vcm=vdd | 69.513 deg |
| wakeup_slow_hot | ss_cold_bcs temp=105 vcm=0.95 | 1.3773 us |
| wakeup_slow_hot | ss_cold_bcs temp=105 vcm=vdd | 1.3644 us |
| wakeup_slow_hot | ss_hot_wcs temp=105 vcm=0.95 | 1.6055 us |
| wakeup_slow_hot | ss_hot_wcs temp=105 vcm=vdd | 1.5396 us |
| wakeup_slow_hot | ff_hot_low_bcs temp=105 vcm=0.95 | 1.2071 us |
| wakeup_slow_hot | ff_hot_low_bcs temp=105 vcm=vdd | 1.1897 us |
| wakeup_slow_hot | ff_cold_high_bcs temp=105 vcm=0.95 | 1.16 us |
| wakeup_slow_hot | ff_cold_high_bcs temp=105 vcm=vdd | 1.3018 us |
| wakeup_slow_hot | ff_hot_high_wcs temp=105 vcm=0.95 | 1.1726 us |
| wakeup_slow_hot | ff_hot_high_wcs temp=105 vcm=vdd | 1.4983 us |
| wakeup_slow_hot | sf_cold_wcs temp=105 vcm=0.95 | 1.3927 us |
| wakeup_slow_hot | sf_cold_wcs temp=105 vcm=vdd | 1.3575 us |
| wakeup_slow_hot | sf_hot_bcs temp=105 vcm=0.95 | 1.2918 us |
| wakeup_slow_hot | sf_hot_bcs temp=105 vcm=vdd | 1.2727 us |
| wakeup_slow_hot | sf_cold_bcs temp=105 vcm=0.95 | 1.2918 us |
| wakeup_slow_hot | sf_cold_bcs temp=105 vcm=vdd | 1.2727 us |
| wakeup_slow_hot | sf_hot_wcs temp=105 vcm=0.95 | 1.3927 us |
| wakeup_slow_hot | sf_hot_wcs temp=105 vcm=vdd | 1.3575 us |
| wakeup_slow_hot | fs_cold_wcs temp=105 vcm=0.95 | 1.1735 us |
| wakeup_slow_hot | fs_cold_wcs temp=105 vcm=vdd | 1.3867 us |
| wakeup_slow_hot | fs_hot_bcs temp=105 vcm=0.95 | 1.2835 us |
| wakeup_slow_hot | fs_hot_bcs temp=105 vcm=vdd | 1.2741 us |
| wakeup_slow_hot | fs_cold_bcs temp=105 vcm=0.95 | 1.2835 us |
| wakeup_slow_hot | fs_cold_bcs temp=105 vcm=vdd | 1.2741 us |
| wakeup_slow_hot | fs_hot_wcs temp=105 vcm=0.95 | 1.1735 us |
| wakeup_slow_hot | fs_hot_wcs temp=105 vcm=vdd | 1.3867 us |
| wakeup_low_input | ss_cold_bcs codes=1 vcm=0.95 vsense=0.01 | 1.3949 us |
| wakeup_low_input | ss_cold_bcs codes=1 vcm=vdd vsense=0.01 | 1.4485 us |
| wakeup_low_input | ss_hot_wcs codes=1 vcm=0.95 vsense=0.01 | 1.3177 us |
| wakeup_low_input | ss_hot_wcs codes=1 vcm=vdd vsense=0.01 | 1.4572 us |
| wakeup_low_input | ff_hot_low_bcs codes=1 vcm=0.95 vsense=0.01 | 1.2961 us |
| wakeup_low_input | ff_hot_low_bcs codes=1 vcm=vdd vsense=0.01 | 1.3358 us |
| wakeup_low_input | ff_cold_high_bcs codes=1 vcm=0.95 vsense=0.01 | 1.2667 us |
| wakeup_low_input | ff_cold_high_bcs codes=1 vcm=vdd vsense=0.01 | 1.3655 us |
| wakeup_low_input | ff_hot_high_wcs codes=1 vcm=0.95 vsense=0.01 | 1.0299 us |
| wakeup_low_input | ff_hot_high_wcs codes=1 vcm=vdd vsense=0.01 | 1.3973 us |
| wakeup_low_input | sf_cold_wcs codes=1 vcm=0.95 vsense=0.01 | 1.4953 us |
| wakeup_low_input | sf_cold_wcs codes=1 vcm=vdd vsense=0.01 | 1.562 us |
| wakeup_low_input | sf_hot_bcs codes=1 vcm=0.95 vsense=0.01 | 1.3523 us |
| wakeup_low_input | sf_hot_bcs codes=1 vcm=vdd vsense=0.01 | 1.3984 us |
| wakeup_low_input | sf_cold_bcs codes=1 vcm=0.95 vsense=0.01 | 1.3899 us |
| wakeup_low_input | sf_cold_bcs codes=1 vcm=vdd vsense=0.01 | 1.4413 us |
| wakeup_low_input | sf_hot_wcs codes=1 vcm=0.95 vsense=0.01 | 1.3874 us |
| wakeup_low_input | sf_hot_wcs codes=1 vcm=vdd vsense=0.01 | 1.4753 us |
| wakeup_low_input | fs_cold_wcs codes=1 vcm=0.95 vsense=0.01 | 1.3879 us |
| wakeup_low_input | fs_cold_wcs codes=1 vcm=vdd vsense=0.01 | 1.4643 us |
| wakeup_low_input | fs_hot_bcs codes=1 vcm=0.95 vsense=0.01 | 1.3015 us |
| wakeup_low_input | fs_hot_bcs codes=1 vcm=vdd vsense=0.01 | 1.3435 us |
| wakeup_low_input | fs_cold_bcs codes=1 vcm=0.95 vsense=0.01 | 1.3544 us |
| wakeup_low_input | fs_cold_bcs codes=1 vcm=vdd vsense=0.01 | 1.3965 us |
| wakeup_low_input | fs_hot_wcs codes=1 vcm=0.95 vsense=0.01 | 1.2773 us |
| wakeup_low_input | fs_hot_wcs codes=1 vcm=vdd vsense=0.01 | 1.2767 us |
| cin_s | ss_cold_bcs vcm=0.95 | 346.62 fF |
| cin_s | ss_cold_bcs vcm=vdd | 345.01 fF |
| cin_s | ss_hot_wcs vcm=0.95 | 361.2 fF |
| cin_s | ss_hot_wcs vcm=vdd | 359.45 fF |
| cin_s | ff_hot_low_bcs vcm=0.95 | 365.71 fF |
| cin_s | ff_hot_low_bcs vcm=vdd | 364.04 fF |
| cin_s | ff_cold_high_bcs vcm=0.95 | 349.68 fF |
| cin_s | ff_cold_high_bcs vcm=vdd | 345.59 fF |
| cin_s | ff_hot_high_wcs vcm=0.95 | 365.71 fF |
| cin_s | ff_hot_high_wcs vcm=vdd | 361.42 fF |
| cin_s | sf_cold_wcs vcm=0.95 | 348.78 fF |
| cin_s | sf_cold_wcs vcm=vdd | 347.2 fF |
| cin_s | sf_hot_bcs vcm=0.95 | 364.39 fF |
| cin_s | sf_hot_bcs vcm=vdd | 362.7 fF |
| cin_s | sf_cold_bcs vcm=0.95 | 348.78 fF |
| cin_s | sf_cold_bcs vcm=vdd | 347.2 fF |
| cin_s | sf_hot_wcs vcm=0.95 | 364.39 fF |
| cin_s | sf_hot_wcs vcm=vdd | 362.7 fF |
| cin_s | fs_cold_wcs vcm=0.95 | 347.26 fF |
| cin_s | fs_cold_wcs vcm=vdd | 345.66 fF |
| cin_s | fs_hot_bcs vcm=0.95 | 362.14 fF |
| cin_s | fs_hot_bcs vcm=vdd | 360.41 fF |
| cin_s | fs_cold_bcs vcm=0.95 | 347.26 fF |
| cin_s | fs_cold_bcs vcm=vdd | 345.66 fF |
| cin_s | fs_hot_wcs vcm=0.95 | 362.14 fF |
| cin_s | fs_hot_wcs vcm=vdd | 360.41 fF |
| mirror_pole | ss_cold_bcs | 6.904 MHz |
| mirror_pole | ss_hot_wcs | 5.8861 MHz |
| mirror_pole | ff_hot_low_bcs | 5.7329 MHz |
| mirror_pole | ff_cold_high_bcs | 6.739 MHz |
| mirror_pole | ff_hot_high_wcs | 5.7329 MHz |
| mirror_pole | sf_cold_wcs | 6.8626 MHz |
| mirror_pole | sf_hot_bcs | 5.8478 MHz |
| mirror_pole | sf_cold_bcs | 6.8626 MHz |
| mirror_pole | sf_hot_wcs | 5.8478 MHz |
| mirror_pole | fs_cold_wcs | 6.7801 MHz |
| mirror_pole | fs_hot_bcs | 5.7712 MHz |
| mirror_pole | fs_cold_bcs | 6.7801 MHz |
| mirror_pole | fs_hot_wcs | 5.7712 MHz |
| gate_cap | ss_cold_bcs | 3.0399 pF |
| gate_cap | ss_hot_wcs | 3.2102 pF |
| gate_cap | ff_hot_low_bcs | 3.3868 pF |
| gate_cap | ff_cold_high_bcs | 3.1739 pF |
| gate_cap | ff_hot_high_wcs | 3.3868 pF |
| gate_cap | sf_cold_wcs | 3.0722 pF |
| gate_cap | sf_hot_bcs | 3.2464 pF |
| gate_cap | sf_cold_bcs | 3.0722 pF |
| gate_cap | sf_hot_wcs | 3.2464 pF |
| gate_cap | fs_cold_wcs | 3.1391 pF |
| gate_cap | fs_hot_bcs | 3.3305 pF |
| gate_cap | fs_cold_bcs | 3.1391 pF |
| gate_cap | fs_hot_wcs | 3.3305 pF |
