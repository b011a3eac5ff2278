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
with wire estimates. `signoff` reports such rows as "met on the schematic", because not every cell is drawn; the
column "Netlist" below says which. Every figure comes from the sign-off run `make signoff` (`signoff run` on
signoff/bdpair.toml, nload.toml, trimdac.toml and caelis.toml, -j 6) of this version, which ended in SIGNOFF PASS
for the three blocks and SIGNOFF OPEN for caelis. Corners are tt (1.2 V, 25 °C), slow_cold (ss, 1.08 V, 0 °C,
passives wcs) and fast_hot (ff, 1.32 V, 105 °C, passives bcs), each at VCM = 0.95 V and VCM = VDDA; mismatch rows
draw 20 or 30 fixed-seed samples. "Worst" is the figure nearest its limit and where it occurred.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| gain_error | ±1.5 % | −0.56 % | fast_hot, VCM 0.95 V | drawn core extracted | met |
| function_typ (25 mV) | 285 mV to 315 mV | 299.06 mV | tt, VCM 0.95 V | drawn core extracted | met |
| function_corners (50 mV) | 570 mV to 630 mV | 595.68 mV | slow_cold, VCM 0.95 V | drawn core extracted | met |
| offset_untrimmed (30 samples) | ±12 mV | −3.14 mV | tt, VCM = VDDA, sample 10 | drawn core extracted | met |
| offset_trimmed (20 samples, every corner) | ±3 mV | 1.38 mV | fast_hot, VCM = VDDA, sample 10 | drawn core extracted | met |
| wakeup (codes 0, ±15) | 2 µs, with the extracted core | 1.41 µs | slow_cold, VCM 0.95 V | drawn core extracted | met |
| phase_margin (10 mV and 50 mV) | 55° or more | 63.9° | fast_hot, VCM = VDDA, 50 mV | drawn core extracted | met |
| iq_on | 60 µA at tt | 37.9 µA | tt, VCM 0.95 V | drawn core extracted | met |
| iq_off | 300 nA at fast_hot | 189 nA | fast_hot, VCM = VDDA | drawn core extracted | met |
| junction_wake (every MOS junction) | 0.3 V | 0.198 V | slow_cold, VCM 0.95 V | drawn core extracted | met |
| junction_step (every MOS junction) | 0.3 V | 0.214 V | slow_cold, VCM = VDDA | drawn core extracted | met |
| trim_monotonic (20 samples, every corner) | 0 mV or more | 0.694 mV | slow_cold, VCM 0.95 V, sample 5 | drawn core extracted | met |
| trim_range_pos (20 samples) | 12 mV or more | 12.53 mV | trim condition, sample 13 | drawn core extracted | met |
| trim_range_neg (20 samples) | 12 mV or more | 12.82 mV | trim condition, sample 13 | drawn core extracted | met |
| trim_step (20 samples) | 1.0 mV or less | 0.953 mV | trim condition, sample 7 | drawn core extracted | met |
| model_agreement | 3 mV | none | | | open: the model is not built |
| logic and flow rows | | none | | | open: the control RTL and its flow are not built |
| wakeup_stretch | 1 µs | 1.41 µs | slow_cold, VCM 0.95 V | drawn core extracted | missed (stretch, gates nothing) |
| offset_trimmed_stretch | ±0.5 mV | −0.44 mV | trim condition, sample 5 | drawn core extracted | met (stretch) |

Rows of the project's own, from the same run:

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| offset_systematic (no mismatch) | ±0.5 mV | −0.19 mV | slow_cold, VCM = VDDA | drawn core extracted | met |
| offset_4mv (trimmed DC check at 4 mV) | ±3 mV | 1.36 mV | fast_hot, VCM = VDDA, sample 10 | drawn core extracted | met |
| dac_phase_margin (the DAC's reference loop) | 55° or more | 60.1° | fast_hot, VCM 0.95 V | drawn core extracted | met |
| wakeup_slow_hot (slow_cold at 105 °C) | 2 µs | 1.61 µs | VCM 0.95 V | drawn core extracted | met |
| wakeup_low_input (10 mV, code 0) | 2 µs | 1.58 µs | slow_cold, VCM = VDDA | drawn core extracted | met |
| bdpair: cin_s (capacitance at IN_S, 3 MHz) | 425 fF | 366 fF | fast_hot, VCM 0.95 V | bdpair extracted | met |
| nload: mirror_pole | 5 MHz or more | 5.73 MHz | fast_hot | nload extracted | met |
| trimdac: gate_cap (GATE at code +15) | 3.7 pF | 3.39 pF | fast_hot | trimdac extracted | met |
| layout_rules (LU.b and wide-metal spacing, each block) | 0 | 0 | bdpair, nload, trimdac | drawn GDS | met |

The trim condition is the typical corner, VCM 1.1 V, VDDA 1.2 V and 25 °C. DRC (the kit's KLayout deck) and LVS
(netgen) pass for all three blocks. The same run caught the planted circuit fault
(tests/faults/iref_switch_wrong_enable.patch, the bias never starting) on the wakeup row, and the planted layout
fault (tests/faults/trimdac_ring_without_tap.patch, the DAC array's substrate ring drawn without its tap) on the
layout_rules row. The caelis run took 28 minutes of spec and 1 minute of faults on 8 cores, shared with a crossing
sweep.

The crossings of the specification's ranges beyond the three corners are in doc/crossings.md and 200 fixed-seed
samples of the trim DAC and the offset in doc/monte-carlo.md, each with the command that made it. At the 13
crossings (drawn core extracted) every row that the specification judges at every corner holds: wake-up at most 1.61 µs (ss, 1.08 V, 105 °C, wcs), phase margin
at least 65.2°, the DAC loop's at least 61.9°, junctions at most 0.214 V, gain error within −0.65 %; one dac run
(sf, 0 °C, wcs, sample 2) gives no value, for the reason below. In the
200-sample run (tt, trim condition, drawn core extracted) trim_step is at most 0.972 mV, trim_range_pos at least 12.53 mV,
trim_range_neg at least 12.74 mV and the smallest step 0.771 mV over 199 samples, and offset_untrimmed lies within
−6.10 mV to 4.07 mV over 200; the dac bench gives no value for sample 83, where ngspice finds no operating point at
one code (doc/failures/operating-point-from-scratch.md).

Everything that is not built or not met yet is listed in signoff/pending, which `make test` prints: the behavioural
model, the production trim tool, the datasheet, and the planted fault that moves a figure of the model.

## Use

The project needs, on PATH: `signoff` (the sign-off command, tested and installed on the machine), ngspice 45 with
the kit's OSDI models, Magic (the layouts and their extraction), Python 3 with pytest, NumPy (the behavioural
model) and KLayout's Python module (the rule script and the layout pictures), tclsh and make, Icarus Verilog 13
(iverilog, vvp), Yosys with read_slang, OpenROAD and KLayout with the OpenROAD flow scripts under FLOW_HOME (the
control logic), and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk).
`signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

    make sim     # every bench at tt (and at two mismatch samples), and a table of figures
    make test    # the layouts, pytest, the pending list and the sign-off of the three drawn blocks and the whole
                 # circuit; SIGNOFF FAIL or ERROR fails

`.ci/run` installs what these use and runs both. Longer sweeps, outside CI, write their records into doc/:
`make crossings` (doc/crossings.md) and `make mc` (doc/monte-carlo.md). `make model-records` runs the model bench
once at tt and then the behavioural model alone (doc/model.md), and needs matplotlib for its two pictures.
`make layout` draws the three blocks into build/layout/. `make logic` runs the Icarus benches of the control logic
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
| tools/ | the junction-probe generator, the rule script (LU.b and wide-metal spacing), the layout pictures, the sweep report, the model records and the Verilog-to-SPICE converter |
| doc/ | the design, the review, the block and layout notes, the sweep records and the failure notes |

Generated files are committed with their generator: cells/trimdac.spice and cells/trimswitch.spice (cells/trimdac.tcl,
checked by `make test`), flow/ctrl.routed.v (flow/run.sh, checked by the flow bench), cells/ctrl.spice
(tools/verilog_to_spice.py, checked by `make test`) and the layout pictures doc/layout-*.png (tools/layout_png.py, run by `make pictures`).
