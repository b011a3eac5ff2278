# CAELIS

CAELIS is a high-side current-sense front end for the per-core supply rails of an accelerator die, built as a hard
macro on IHP SG13G2 from sg13_lv MOS, rppd resistors, cap_cmim capacitors and kit standard cells. It turns the drop
across an on-die shunt, 0 mV to 50 mV at a common mode from 0.95 V up to the analog supply, into a ground-referenced
0 V to 0.6 V for a telemetry ADC (a gain of 12). A bulk-driven PMOS input pair lets the amplifier work with its
inputs at the rail. The macro wakes from EN in under 2 µs, draws under 300 nA when off, and carries a 5-bit
sign-magnitude offset trim.

```
 core rail ─10 Ω─ RSP ─┬──────── R1 (5 kΩ) ────────────┬── N1
 (shunt)               │                                │
           ─10 Ω─ RSN ─┼──────────┐           ┌─────────┤ source
                       │        IN_R         IN_S       │
  IREF ──▶ bias ── TAIL, BP, BN, BD ──▶ amp ─── G ───▶ MS
                                 (bdpair, vgen, nload,  │ drain
  EN ──▶ wake ─END─▶ ctrl ──▶      trimdac, stage2)     ├── OUT ──▶ ADC, 2 pF
  TRIM[4:0] ───────▶                                    │
                                                     R2 (60 kΩ) ── VSS
```

The design, its blocks and budgets are in doc/architecture.md. The review findings and what was done about them
are in doc/design_review.rst, and each design failure met on the way has a note in doc/failures/.

## Pins

| Pin | Type | Range | Notes |
|---|---|---|---|
| VDDA | supply | 1.08 V to 1.32 V | analog supply |
| VSS | ground | 0 V | substrate |
| RSP | analog input | 0.95 V to VDDA | shunt supply side, carries the sense current (up to 10 µA) |
| RSN | analog input | RSP − 50 mV to RSP | shunt load side |
| OUT | analog output | 0 V to 0.6 V | 60 kΩ to VSS on chip, 2 pF load |
| EN | digital input | 0 V or VDDA | low is off |
| TRIM4 to TRIM0 | digital input | sign and magnitude | code c = (−1)^TRIM4 × TRIM[3:0], positive c raises OUT |
| IREF | current input | 1.00 µA at 25 °C, PTAT | sunk by the macro, opened while EN is low |

## Results

The whole circuit is simulated from its schematic with the three drawn blocks (the input pair bdpair, the mirror load
nload and the DAC's unit array trimdac) replaced by their extracted netlists (Magic, capacitance to substrate and
between nets); the other cells (logic, bias, wake, sense, stage2, the DAC's reference and switches) are schematic,
with wire estimates, and the logic is the netlist that the OpenROAD flow routed. `signoff` reports such rows as "met
on the schematic", because not every cell is drawn; the column "Netlist" below says which. Corners are tt (1.2 V,
25 °C), slow_cold (ss, 1.08 V, 0 °C, passives wcs) and fast_hot (ff, 1.32 V, 105 °C, passives bcs), each at VCM =
0.95 V and VCM = VDDA; mismatch rows draw 20 or 30 fixed-seed samples. "Worst" is the figure nearest its limit.

The figures come from `signoff run signoff/caelis.toml -j 4` at commit 1cb8209 (the design of today; later commits
changed benches and documents only), except where the row says otherwise. That run was started without `make
junctions`, so the rows of the wake and step benches could not run in it; they come from `signoff sim
signoff/caelis.toml wake --corner tt,slow_cold,fast_hot` (the wake bench with its 4 µs windows, which gave the same
figures as the longer ones within 0.2 ns at slow_cold) and `signoff sim signoff/caelis.toml step --corner
tt,slow_cold,fast_hot`, on the same cells. In the same run three mismatch runs found no operating point (two of the
dac bench, one of the gain bench); they were rerun by hand with the hints now in benches/enabled.spice, and their
rows below count those reruns. The datasheet (doc/datasheet.md) gives the typical curves. `make test` in CI runs the
whole sign-off again on every landing.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| gain_error | ±1.5 % | −0.362 % | fast_hot, VCM 0.95 V | drawn core extracted | met |
| function_typ (25 mV) | 285 mV to 315 mV | 299.53 mV | tt, VCM 0.95 V (step run) | drawn core extracted | met |
| function_corners (50 mV) | 570 mV to 630 mV | 596.73 mV | slow_cold, VCM 0.95 V | drawn core extracted | met |
| offset_untrimmed (30 samples) | ±12 mV | −3.87 mV | tt, VCM = VDDA, sample 27 | drawn core extracted | met |
| offset_trimmed (20 samples, every corner) | ±3 mV | −0.762 mV | slow_cold, VCM = VDDA, sample 8 | drawn core extracted | met |
| wakeup (codes 0, ±15) | 2 µs, with the extracted core | 1.47 µs | slow_cold, VCM = VDDA (wake run) | drawn core extracted | met |
| phase_margin (10 mV and 50 mV) | 55° or more | 63.7° | fast_hot, VCM = VDDA, 50 mV | drawn core extracted | met |
| iq_on | 60 µA at tt | 39.7 µA | tt, VCM 0.95 V | drawn core extracted | met |
| iq_off (codes 0, +15, −15, −0) | 300 nA at fast_hot | 216.5 nA | fast_hot, VCM = VDDA | drawn core extracted | met |
| model_agreement (25 mV) | 3 mV | 0.0005 mV | fast_hot, VCM = VDDA | model against drawn core extracted | met |
| junction_wake (every MOS junction) | 0.3 V | 0.216 V | slow_cold, VCM 0.95 V (wake run) | drawn core extracted | met |
| junction_step (every MOS junction) | 0.3 V | 0.213 V | slow_cold, VCM 0.95 V (step run) | drawn core extracted | met |
| trim_monotonic (20 samples, every corner) | 0 mV or more | 0.749 mV | fast_hot, VCM 0.95 V, sample 19 (118 runs and 2 hand reruns) | drawn core extracted | met |
| trim_range_pos (20 samples) | 12 mV or more | 12.49 mV | trim condition, sample 18 | drawn core extracted | met |
| trim_range_neg (20 samples) | 12 mV or more | 12.84 mV | trim condition, sample 18 | drawn core extracted | met |
| trim_step (20 samples) | 1.0 mV or less | 0.978 mV | trim condition, sample 13 | drawn core extracted | met |
| logic_bench, logic_reset | 0 | 0, 0 | RTL and routed netlist in Icarus | logic | met |
| flow setup slack, slow and fast | 0 ns or more | 4.79 ns, 5.53 ns | 5 % derate | routed logic | met |
| flow hold slack, slow and fast | 0 ns or more | 0.161 ns, 0.064 ns | 5 % derate | routed logic | met |
| flow_violations | 0 | 0 | after detailed routing | routed logic | met |
| wakeup_stretch | 1 µs | 1.47 µs | slow_cold, VCM = VDDA (wake run) | drawn core extracted | missed (stretch, gates nothing; doc/failures/wake-stretch.md) |
| offset_trimmed_stretch | ±0.5 mV | −0.433 mV | trim condition, sample 8 | drawn core extracted | met (stretch) |

Rows of the project's own, from the same runs:

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| gain_error_3sigma (20 samples, every corner) | ±1.5 % for mean ± 3σ | −0.78 % (mean −0.333 %, σ 0.150 %) | fast_hot, VCM 0.95 V (19 runs and 1 hand rerun) | drawn core extracted | met |
| offset_trimmed_extreme (±10 mV in series with RSN, code held) | ±3 mV | +0.805 mV | fast_hot, VCM 0.95 V, +10 mV | drawn core extracted | met |
| iq_off_mismatch (20 samples, 25 mV and 50 mV) | 300 nA | 225.9 nA | fast_hot, VCM = VDDA, 25 mV, sample 14 | drawn core extracted | met |
| offset_systematic (no mismatch) | ±0.5 mV | −0.198 mV | slow_cold, VCM = VDDA | drawn core extracted | met |
| offset_4mv (trimmed DC check at 4 mV) | ±3 mV | −0.733 mV | slow_cold, VCM = VDDA, sample 8 | drawn core extracted | met |
| dac_phase_margin (the DAC's reference loop) | 55° or more | 65.4° | fast_hot, VCM = VDDA | drawn core extracted | met |
| wakeup_slow_hot (slow_cold at 105 °C) | 2 µs | 1.64 µs | VCM 0.95 V (wake run) | drawn core extracted | met |
| wakeup_low_input (10 mV, code 0) | 2 µs | 1.61 µs | slow_cold, VCM = VDDA (wake run) | drawn core extracted | met |
| model_agreement_range (10 to 50 mV, codes 0, ±15, +5, −10, +7) | 3 mV | 1.62 mV | fast_hot, VCM = VDDA | model against drawn core extracted | met |
| model_wakeup (the model's wake-up against the circuit's) | −5 % to +20 % | +9.9 % | fast_hot, VCM 0.95 V | model against drawn core extracted | met |
| model_gain_error (the model's own gain) | ±1.5 % | −0.359 % | fast_hot, VCM 0.95 V | model | met |
| bdpair: cin_s, nload: mirror_pole, trimdac: gate_cap, layout_rules | as before | unchanged blocks | the three drawn blocks' own sign-offs | extracted, drawn GDS | met (SIGNOFF PASS for all three in the same run) |

The trim condition is the typical corner, VCM 1.1 V, VDDA 1.2 V and 25 °C. DRC (the kit's KLayout deck) and LVS
(netgen) pass for all three blocks. The planted faults are four: two in circuits
(tests/faults/iref_switch_wrong_enable.patch, the bias never starting, on the wakeup row; and
tests/faults/sense_r2_unit_missing.patch, one unit of R2 open, on the model's gain row model_gain_error at +3.9 %),
one in the layout (tests/faults/trimdac_ring_without_tap.patch, on trimdac's layout_rules row) and one in the logic
(tests/faults/ctrl_decode_crossed.patch, TP1 and TP0 crossed in the RTL, on logic_bench). The run above caught the
layout, logic and R2 faults; the bias fault's wakeup row could not run in it for want of build/junctions.spice, and
CI's `make test` runs all four.

`make mc` at commit 1cb8209 (doc/monte-carlo.md, drawn core extracted) gives, over 200 fixed-seed samples at the trim
condition, trim_step at most 0.991 mV, trim_range_pos at least 12.39 mV, trim_range_neg at least 12.66 mV, a
smallest step of 0.735 mV and offset_untrimmed within ±4.95 mV; over 199 samples of the gain at fast_hot and VCM
0.95 V a mean of −0.372 % and σ 0.135 % (worst −0.669 %; sample 18 found no operating point there before the hints
for the wake chain were added); and over 200 parts trimmed at the trim condition and read at fast_hot, VCM = VDDA,
a residual of σ 0.355 mV and worst 0.965 mV. The crossings of the specification's ranges beyond the three corners
(doc/crossings.md) were run with the earlier hand-placed logic and have not been rerun.

signoff/pending, which `make test` prints, is empty. Every row of the specification is built and met, apart from the
stretch row wakeup_stretch, which gates nothing and has three recorded attempts.

## Use

The project needs, on PATH: `signoff` (the sign-off command, tested and installed on the machine), ngspice 45 with
the kit's OSDI models, Magic (the layouts and their extraction), Python 3 with pytest, NumPy (the behavioural
model) and KLayout's Python module (the rule script and the layout pictures), tclsh and make, Icarus Verilog 13
(iverilog, vvp), Yosys with read_slang, OpenROAD and KLayout with the OpenROAD flow scripts under FLOW_HOME (the
control logic), and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk).
`signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

    make sim     # every bench at tt (and at two mismatch samples), and a table of figures
    make test    # the layouts, pytest, the pending list, the sign-off of the three drawn blocks and the whole
                 # circuit (SIGNOFF FAIL or ERROR fails), and the production trim of the 20 parts

`.ci/run` installs what these use and runs both. Longer sweeps, outside CI, write their records into doc/:
`make crossings` (doc/crossings.md) and `make mc` (doc/monte-carlo.md). `make model-records` runs the model bench
once at tt and then the behavioural model alone (doc/model.md), and needs matplotlib for its two pictures.
`make layout` draws the three blocks into build/layout/. `make trim` writes build/trim/fuses.csv, the code to fuse
for each of the 20 mismatch samples or the reason to reject the part (doc/trim_bench.md). `make datasheet` draws the
datasheet's curves (doc/datasheet.md) from the sign-off run that `make test` leaves, and needs matplotlib. `make logic` runs the Icarus benches of the control logic
and `make flow` its pass through the OpenROAD flow; `make flow-update` rewrites the routed netlist and the SPICE cell
made from it.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; trimdac.spice and trimswitch.spice are written by trimdac.tcl, ctrl.spice by tools/verilog_to_spice.py |
| rtl/ | the control logic in SystemVerilog |
| flow/ | the OpenROAD flow script of the control logic, its configuration, constraints, timing script and the routed netlist |
| layout/ | one Magic script a drawn block: bdpair.tcl, nload.tcl, trimdac.tcl |
| benches/ | ngspice decks, the common fixture, the trim bench (trim.py), the logic's Icarus benches (logic.py), the blocks' own decks and the crossing configurations |
| signoff/ | the sign-off configurations (caelis and the three drawn blocks), the locked limits and the pending list |
| tests/ | pytest cases of the trim bench, the rule script, the sweep report, the model and the netlist converter, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| model/ | the behavioural model (caelis.py, Python with NumPy) |
| tools/ | the junction-probe generator, the rule script (LU.b and wide-metal spacing), the layout pictures, the sweep report, the model records, the Verilog-to-SPICE converter, the production trim and the datasheet's curves |
| doc/ | the datasheet, the design, the review, the block, logic, model and layout notes, the sweep records and the failure notes |

Generated files are committed with their generator: cells/trimdac.spice and cells/trimswitch.spice (cells/trimdac.tcl,
checked by `make test`), flow/ctrl.routed.v (flow/run.sh, checked by the flow bench), cells/ctrl.spice
(tools/verilog_to_spice.py, checked by `make test`) the layout pictures doc/layout-*.png (tools/layout_png.py, run by `make pictures`), the model's pictures
doc/model-*.png (tools/model_records.py, `make model-records`) and the datasheet's curves doc/datasheet-*.png
(tools/datasheet_plots.py, `make datasheet`).
