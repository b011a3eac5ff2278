# Control logic

The cell `ctrl` turns EN, END and the five trim pins into the enables, the precharge pulse and the gates of the DAC's
select switches. It is written in SystemVerilog (rtl/ctrl.sv), taken through the stock OpenROAD flow of the PDK
(ihp-sg13g2 platform), and the routed netlist is converted to the SPICE cell that every transistor bench simulates.

| Output | Function | Load in the flow |
|---|---|---|
| ENA | EN | 64 fF |
| ENA_N | not EN | 71 fF |
| PRE | EN and not END | 30 fF |
| TP[k] | EN and not TRIM4 and TRIM[k] | DAC select gates, 0.5 fF to 3.5 fF |
| TN[k] | EN and TRIM4 and TRIM[k] | DAC select gates, 0.5 fF to 3.5 fF |

TRIM4 is the sign (1 is negative) and TRIM3 to TRIM0 the magnitude, so code −0 turns on no switch. With EN low every
output is inactive (ENA, PRE, TP and TN low, ENA_N high) whatever END and the trim pins do. The logic is purely
combinational and has no state.

## From RTL to the SPICE cell

- `flow/run.sh` runs the flow in build/flow with flow/config.mk and flow/ctrl.sdc, at the slow and fast Liberty
  corners (CORNERS = slow fast), with NUM_CORES = 2 and a fixed detailed-route seed (OR_SEED = 7).
- The routed netlist is committed as flow/ctrl.routed.v. The flow bench fails when a fresh run gives a different
  netlist. `make flow-update` rewrites it and regenerates the SPICE cell.
- `tools/verilog_to_spice.py` writes cells/ctrl.spice from it, in the subcircuit's port order and with each kit
  cell's pins in the order of the kit's SPICE library. Fill, tap and decap cells are left out, and the wire estimates
  of the schematic (50 fF on ENA and ENA_N, 20 fF on PRE) are added. `make check-generated` fails when
  cells/ctrl.spice is not a fresh conversion of the committed netlist.

The current netlist has 15 cells, each of the smallest drive: an inverter (sg13g2_inv_1) for ENA_N, a buffer
(sg13g2_buf_1) for ENA, a two-input NOR for PRE, four three-input NORs for TP, four three-input ANDs for TN and four
inverters for the trim bits.

Three settings of the flow come from the transistor runs rather than from timing:

- Ports are not buffered (DONT_BUFFER_PORTS = 1). With EN low every cell leaks, and with the 18 port buffers of the
  default flow the off current at fast_hot rose from 189 nA to 428 nA against a limit of 300 nA. Without them it is
  239 nA.
- Only the smallest drive of each cell may be used (DONT_USE_CELLS). The flow had picked an sg13g2_inv_8 for ENA_N and
  sg13g2_nor3_2 cells for TP, and with code +15 on the trim pins the off current at fast_hot was 302 nA
  (doc/failures/off-current-trim-state.md).
- Timing-driven global placement is off (GPL_TIMING_DRIVEN = 0). It removes the buffer that synthesis puts between
  EN and ENA, and ENA then becomes a bare wire to the EN pin.

Note that the flow picks the input order of each NOR. In the three-input NORs of TP2 to TP0, ENA_N drives the PMOS
next to VDDA and the inverted trim bit the one below it. When EN falls with the bit low, the node between them is
isolated and is lifted above VDDA by the rising gate. A copy of the wake deck at tt and code 0 that measured every
junction on its own put this node first, at 0.187 V, ahead of the rest of the macro. The junction rows stay below
their limit, but any change to the flow's settings that moves this order must be followed by the wake and step
benches.

## Timing

The macro has no clock, so the paths from the inputs to the outputs are timed against a virtual clock.

| Setting | Value | Reason |
|---|---|---|
| Period | 10 ns | the shortest low pulse on EN that must give a full precharge |
| Input delay | 2 ns (minimum 0) | pin drivers and the wake timer's output edge |
| Output delay | 2 ns (minimum 0) | wires across the macro |
| Drivers | sg13g2_buf_1, END from sg13g2_nor2_1 | the testbench's pin buffers and the wake timer's NOR |
| Derate | 0.95 early, 1.05 late | the specification's 5 % |

The precharge lasts about 300 ns and the trim code has no timing requirement, because the DAC holds no state. The
loads in the first table are the schematic's wire estimates plus the gates that each line drives (ENA 1.1 µm²,
ENA_N 1.7 µm², PRE 0.8 µm² of gate, at about 12 fF/µm² from the kit inverter's input capacitance), and for the
trim lines their DAC select gates (14, 12, 8 and 2 gates of 0.15/0.13 µm for bits 3 to 0).

Hold is timed from input to output with zero minimum delays, so the hold slack is the shortest pin-to-pin delay.
The timing script (flow/timing.tcl) reads the routed design with the flow's RCX parasitics, one Liberty corner at a
time within one session, and fails the bench when any port or either corner has no timed path, since an untimed
path would read as infinite slack.

## Testbenches

| Bench | What it does | Figure |
|---|---|---|
| benches/ctrl_tb.sv | every combination of EN, END and TRIM4..TRIM0 (128), a wake cycle at each of the 32 codes, low pulses on EN of 3 ns and 4 ns with END high, high pulses of 100 ns inside the precharge, live code changes, and EN low with END or trim pins at X or Z | failures |
| benches/ctrl_reset_tb.sv | EN low, END and each trim pin at 0, 1, X and Z in every combination (4096), and at power-up | reset_unknowns |

The testbench compares the outputs with a behavioural model that treats the code as a signed number and splits it
by sign, so it shares no structure with the RTL. The reset test counts every output bit that is X or Z.
benches/logic.py compiles each bench with Icarus against the RTL and against the routed netlist with the PDK's cell
models, and prints the sums. It fails when a tool fails, when a bench reports fewer checks than it should, or when a
figure is missing.

The planted fault (tests/faults/ctrl_decode_crossed.patch) crosses TP1 and TP0 in the RTL. Applied by hand to a copy
of the project, it gave failures = 41, all from the RTL; the routed netlist is unchanged by the patch.

## Results

Every figure below comes from one `make test` at commit 61a3bad, whose sign-off of signoff/caelis.toml ended in
SIGNOFF PASS. The logic and flow rows run once; the transistor rows simulate cells/ctrl.spice as converted from the
routed netlist, with the three drawn blocks extracted and the other cells schematic, and each is the worst of
VCM = 0.95 V and VCM = VDDA. The flow bench takes about 40 s on two cores.

| Figure | Value | Limit |
|---|---|---|
| failures (374 checks on the RTL and 374 on the routed netlist) | 0 | 0 |
| reset_unknowns (4097 vectors on each) | 0 | 0 |
| setup_slack_slow_ns | 4.789 ns | 0 or more |
| hold_slack_slow_ns | 0.161 ns | 0 or more |
| setup_slack_fast_ns | 5.528 ns | 0 or more |
| hold_slack_fast_ns | 0.064 ns | 0 or more |
| route_violations | 0 | 0 |

| Row | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| wakeup | 1.318 µs | 1.408 µs | 1.302 µs | 2 µs |
| wakeup_slow_hot (105 °C, judged at slow_cold) | | 1.605 µs | | 2 µs |
| wakeup_low_input (10 mV, code 0) | 1.452 µs | 1.576 µs | 1.335 µs | 2 µs |
| junction_wake | 0.191 V | 0.208 V | 0.165 V | 0.3 V |
| junction_step | 0.191 V | 0.208 V | 0.165 V | 0.3 V |
| iq_off (worst of codes 0, +15, −15, −0) | | | 251.5 nA | 300 nA |

The hand-placed cell that came before gave a wake-up of 1.41 µs and junction figures of 0.198 V (wake) and 0.214 V
(step) at slow_cold, and 189.4 nA of off current at fast_hot with code 0. The default flow's port buffers gave
427.6 nA, and the flow's own choice of drive strengths 302 nA at code +15 (doc/failures/off-current-trim-state.md),
both at fast_hot in runs of the supply bench alone.

PRE is the NOR of END and ENA_N, and it pulses at turn-off, where END falls through two gates of the timer while
ENA_N rises through one inverter that drives 71 fF. We have not looked at the two edges apart. The step bench prints the peak after EN falls (pre_at_off_v): 0.24 V at slow_cold, 0.38 V at tt and
0.52 V at fast_hot in the same run. No row reads it, and the junction rows cover the turn-off.
