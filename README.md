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

Every figure below comes from the schematic (no layout is drawn yet), in the sign-off run `signoff run
signoff/caelis.toml -j 8` of this version, which ended in SIGNOFF OPEN. Corners are tt (1.2 V, 25 °C), slow_cold (ss,
1.08 V, 0 °C, passives wcs) and fast_hot (ff, 1.32 V, 105 °C, passives bcs), each at VCM = 0.95 V and VCM = VDDA;
mismatch rows draw 20 or 30 fixed-seed samples. "Worst" is the figure nearest its limit and where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain_error | ±1.5 % | −0.56 % | fast_hot, VCM 0.95 V | met |
| function_typ (25 mV) | 285 mV to 315 mV | 299.06 mV | tt, VCM 0.95 V | met |
| function_corners (50 mV) | 570 mV to 630 mV | 595.68 mV | slow_cold, VCM 0.95 V | met |
| offset_untrimmed (30 samples) | ±12 mV | −3.09 mV | tt, VCM = VDDA | met |
| offset_trimmed (20 samples, every corner) | ±3 mV | 1.78 mV | fast_hot, VCM = VDDA | met |
| wakeup (codes 0, ±15) | 2 µs, with the extracted core | 1.87 µs | slow_cold, VCM = VDDA | met on the schematic only |
| phase_margin (10 mV and 50 mV) | 55° or more | 64.7° | fast_hot, VCM = VDDA, 50 mV | met |
| iq_on | 60 µA at tt | 35.1 µA | tt, VCM 0.95 V | met |
| iq_off | 300 nA at fast_hot | 168 nA | fast_hot, VCM = VDDA | met |
| junction_wake (PMOS) | 0.3 V | 0.198 V | slow_cold, VCM 0.95 V | met |
| junction_step (PMOS) | 0.3 V | 0.041 V | slow_cold, VCM 0.95 V | met |
| trim_monotonic (20 samples, every corner) | 0 mV or more | 0.666 mV | slow_cold, VCM 0.95 V | met |
| trim_range_pos (20 samples) | 12 mV or more | 12.53 mV | trim condition | met |
| trim_range_neg (20 samples) | 12 mV or more | 12.74 mV | trim condition | met |
| trim_step (20 samples) | 1.0 mV or less | 0.970 mV | trim condition | met |
| model_agreement | 3 mV | none | | open: the model is not built |
| logic and flow rows | | none | | open: the control RTL and its flow are not built |
| wakeup_stretch | 1 µs | 1.87 µs | slow_cold, VCM = VDDA | missed (stretch, gates nothing) |
| offset_trimmed_stretch | ±0.5 mV | −0.46 mV | trim condition | met (stretch) |

Rows of the project's own, from the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| offset_systematic (no mismatch) | ±0.5 mV | −0.19 mV | slow_cold, VCM = VDDA | met |
| offset_4mv (trimmed DC check at 4 mV) | ±3 mV | 1.81 mV | fast_hot, VCM = VDDA | met |
| junction_nmos_wake | 0.3 V | 0.249 V | slow_cold, VCM = VDDA | met |
| junction_nmos_step | 0.3 V | 0.250 V | slow_cold, VCM = VDDA | met |

The trim condition is the typical corner, VCM 1.1 V, VDDA 1.2 V and 25 °C. The same run caught the planted fault
(tests/faults/iref_switch_wrong_enable.patch, the bias never starting) on the wakeup row. The run took 16 minutes
on 8 cores.

Everything that is not built or not met yet is listed in signoff/pending, which `make test` prints: the behavioural
model, the control RTL and its flow, the three layouts and the extracted core, the rule script, the production trim
tool, the datasheet, three planted faults and the crossing runs.

## Use

The project needs, on PATH: `signoff` (the sign-off command, tested and installed on the machine), ngspice 45 with
the kit's OSDI models, Python 3 with pytest, tclsh and make, and the IHP SG13G2 kit under PDK_ROOT (default
/opt/pdk). `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

    make sim     # every bench at tt (one mismatch sample where a row draws samples), and a table of figures
    make test    # pytest, the pending list and the whole sign-off; SIGNOFF FAIL or ERROR fails

`.ci/run` installs what these use and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; trimdac.spice is written by trimdac.tcl |
| benches/ | ngspice decks, the common fixture, the trim bench (trim.py); junctions.spice is written by tools/junctions.py |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases of the trim bench, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| tools/ | the generator of the junction probes |
| doc/ | the design, the review, the block notes and the failure notes |
