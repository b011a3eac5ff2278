# Control logic and wake-up timer

The control cell `ctrl` turns EN, END and the trim pins into the enables, the precharge pulse and the DAC switch
gates. The cell `wake` makes END, a copy of EN delayed by t_pre, which ends the precharge once the bias is up.
Both run from VDDA and are built from kit standard cells, with a few kit devices in the timer.

## ctrl

The cell is generated from its RTL through the OpenROAD flow. The control logic note describes its function, the
flow's settings, its benches and its figures. The hand runs of ctrl below are of the earlier hand-placed cell of 17
gates (NAND2 and NOR2, the bit on the upper PMOS of each NOR), not of the current one.

## wake

EN is inverted by an sg13g2_inv_1 into en_n. While EN is low, a 4/0.13 µm PMOS holds a 33 × 33 µm cap_cmim
(1.6 pF) at VDDA. When EN rises, the PMOS opens and two stacked 0.5/0.13 µm NMOS switches let the capacitor run down
through six rppd legs (0.5 × 100 µm, 51 kΩ each). END is the NOR of en_n and the ramp, so it rises once the ramp
falls through the NOR's trip point (about 0.4 VDDA), after about one RC. A weak NMOS (0.3/0.13 µm) on END then pulls
the ramp the rest of the way down, so the slow edge does not linger at the trip point. END falls two gate delays
after EN whatever the state of the capacitor.

The direction of the ramp matters for the operating point. With EN high the ramp sits at VSS, where every gmin of
ngspice's homotopy agrees with it, so the whole macro finds its operating point with the plain DC solver. An
earlier timer that charged its capacitor towards VDDA while EN was high left the macro with no operating point
(doc/failures/dc-operating-point.md).

A low pulse of 10 ns or more on EN refills the capacitor, so the next rise gives the full t_pre. Shorter pulses
give a shorter precharge, which is harmless, because the bias has had no time to fall either.

Neither state draws static current beyond leakage. With EN high the capacitor sits at VSS and no current flows in
the resistor, and with EN low the discharge path is open.

## Simulated results

All figures come from the schematic, in hand decks with the kit models of each corner (tt: 1.2 V, 25 °C;
slow_cold: ss, 1.08 V, 0 °C, res and cap wcs; fast_hot: ff, 1.32 V, 105 °C, res and cap bcs). These decks are not
part of sign-off.

The timer had eight legs in these runs (t_pre 0.41 µs to 0.585 µs). It now has six, which shortens t_pre by a
quarter, because the DAC's preset made the bias, not the DAC, the last thing PRE waits for. With six legs, END rose
0.362 µs after EN at tt, 0.435 µs at slow_cold, 0.307 µs at fast_hot, 0.445 µs at ss, 1.08 V, 105 °C with wcs
passives, and 0.296 µs at ss, 1.08 V, 0 °C with bcs passives (hand runs of the whole macro at 25 mV, schematic).
The table below is the eight-leg cell.

The wake runs drive `wake` alone from a kit buffer on the same supply, with 20 fF on END. EN rises at 1 µs, falls
at 3 µs for 100 ns, rises again and falls at 5 µs. The currents are VDDA averages over a late window of each state
and include the driving buffer.

| Corner | t_pre, first rise | t_pre after the 100 ns pulse | END fall after EN | VDDA, EN high | VDDA, EN low |
|---|---|---|---|---|---|
| tt | 0.485 µs | 0.486 µs | 0.13 ns | 0.37 nA | 0.32 nA |
| slow_cold | 0.585 µs | 0.585 µs | 0.21 ns | 0.02 nA | 0.04 nA |
| fast_hot | 0.409 µs | 0.409 µs | 0.10 ns | 52 nA | 19 nA |

At slow_cold a low pulse of 5 ns gave a t_pre of 0.532 µs, 10 ns gave 0.577 µs and 20 ns gave 0.581 µs; at
fast_hot 20 ns gave 0.408 µs.

The ctrl runs of the hand-placed cell loaded ENA and ENA_N with 300 fF each and PRE with 100 fF. All 128 combinations of EN, END and the five
trim pins were stepped through every 20 ns, and the eleven outputs were checked against the table above at each
corner with no mismatch. The leakage run holds EN low at fast_hot, drives the pins from kit buffers and averages
the VDDA current of ctrl from 0.5 µs to 1 µs of a transient.

| Trim pins at fast_hot, EN low | ctrl VDDA current |
|---|---|
| all low (code 0) | 66 nA |
| TRIM3 to TRIM0 high (code +15) | 73 nA |
| all high (code −15) | 78 nA |
| TRIM4 alone high | 71 nA |

With wake at about 19 nA (its own table above, buffer included), the logic stays near the 100 nA that the off
current budget gives it. The whole macro's off current and junction figures come from the sign-off benches, and
README.md gives them.

## Testbenches

`benches/supply.sp` runs one transient from a settled operating point. EN is low for 2 µs while the trim pins
walk through codes +15, −15, −0 and 0, 0.5 µs each, and then high for 6 µs at code 0. It prints the worst off
current (VDDA, IREF, RSP and RSN pins, mean over the second half of each code's 0.5 µs) as iq_off_na, code 0's as
iq_off_code0_na, and the enabled current (VDDA and IREF, mean over 4.5 µs to 6 µs after EN) as iq_on_ua. The
enabled current counts only when OUT reads 12 times the shunt voltage within 5 % in the same window; otherwise it
prints 999 µA, so a macro that never enables cannot pass.

`benches/wake.sp` runs codes 0, +15 and −15 at 25 mV. Each run starts from a settled off state, raises EN at 1 µs,
pulses it low for 100 ns at 5 µs and runs 4 µs after the second rise. For each rise the final output is the
mean of its last 0.5 µs, and the wake time is the last exit from the ±1 % band around it, from the 50 % point of
EN. A rise fails (99 µs) when its final output is more than 5 % of 300 mV away from the expected value, or when the
output is still outside the band at the end of the window. The expected value at code 0 is 12 times the shunt
voltage. At ±15 it is that code's operating point with EN high, which must itself lie within 0.05 V to 0.58 V and
at least 72 mV on its own side of code 0's output. The deck also takes the largest forward bias of every PMOS and
every NMOS source or drain against its own bulk over every time step of every run, from benches/junctions.spice.

| Figure | Meaning |
|---|---|
| t_wake_us | latest wake time over both rises and the three codes |
| vbs_fwd_max_v | largest PMOS forward bias, negative when every junction is reverse-biased |
| vbs_fwd_nmos_max_v | largest NMOS forward bias |
| vout_final_mv | final output at code 0, second rise |

The maximum step is 5 ns, and the project's ngspice options hold trtol=1 and chgtol=1e-16
(doc/failures/timestep-too-small.md).
