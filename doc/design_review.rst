Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan, and later by a second reading of the same plan. The
tables keep each finding that held, what was done about it, and the check that
covers it now. Rows and benches are those of ``signoff/caelis.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 33 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The pair's gmb/gm is 0.12 to 0.14 with the kit's 2 nm oxide, not 0.36.
       At 48 um² a side the untrimmed offset has a sigma near 4 mV and the
       trimmed offset fails at fast_hot in about half of 20-sample sets.
     - serious
     - Pair of 256 um² a side (four 40u/1.6u units per side, two n-wells each),
       mirror load of 72 um² a side. Every gmb-based budget was redone with the
       simulated gmb (about 22 uS a side at the 4.8 uA a side that the pair carries at tt).
     - offset_untrimmed, offset_trimmed
   * - 2
     - Stage2 ran at another current density than the load, so DR had to sit
       0.13 V below DS: 3.5 mV to 8 mV of systematic offset.
     - serious
     - The common source is 8u/4u at 16 uA against load sides of W/L 0.5 at
       4 uA. Their VGS agree within 2 mV at every corner (hand run of the two
       devices). The pair's share of the tail is kept at exactly a quarter of the
       stage2 current by feeding vgen's replica from a tail of its own size.
     - offset_systematic (offset bench, no mismatch, every corner)
   * - 3
     - A 0.8 mV LSB puts code 15 exactly on the 12 mV floor, and a unit sized for
       the wrong gmb gives a 1.6 mV LSB.
     - serious
     - LSB of 0.86 mV from the simulated gmb, unit sigma 1.5 % or less, a diode of
       the DAC's own, and offsets per code divided by the slope of the same run.
     - trim_range_pos, trim_range_neg, trim_step, trim_monotonic
   * - 4
     - MS sized for weak inversion leaks 60 nA or more at fast_hot while off and
       leaves G within 0.14 V of VDDA.
     - serious
     - MS is 20u/1u (W/L 20, moderate inversion): VSG is 0.25 V at 2 uA in
       fast_hot.
     - iq_off at VCM = VDDA, gain_error at fast_hot and VCM = VDDA
   * - 5
     - The benches could pass on a dead, stuck or clipped circuit.
     - serious
     - The wake deck holds its final output to 12 x 25 mV within 5 % and prints
       99 us otherwise. The dac deck fails any code whose output leaves 0.05 V to
       0.58 V. The stab deck prints a failing margin for a dead or inverted loop.
     - the planted fault iref_switch_wrong_enable must fail wakeup
   * - 6
     - A fixed precharge level could not follow VCM, PRE ended before the bias was
       up, and a short low pulse on EN left END high.
     - moderate
     - G is preset from a one-finger replica of MS fed from RSN, X from a copy of
       one load side. END clears at once when EN falls.
     - wakeup at both VCM ends, with its 100 ns low pulse
   * - 7
     - The wake-up budget was understated (1.7 us to 2.4 us with the real gmb).
     - moderate
     - Loop crossover 1.1 MHz to 3 MHz over the input range, precharge of G and X.
     - wakeup at slow_cold
   * - 8
     - vgen's source-to-well bias is n·UT·ln(k)/(n - 1), which left the pair too
       little VSD at slow_cold and 0.95 V.
     - moderate
     - The replica is one pair unit at twice a unit's current: the wells sit
       0.146 V above TAIL at tt.
     - junction_wake, junction_step

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 33 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With the precharge replica's well on RSN and G held at VDDA while off, the
       replica's drain is 0.395 V above its well at fast_hot, VDDA = 1.32 V and
       VCM = 0.95 V. The junction maximum looked only at TAIL, DS and DR.
     - serious
     - G is held at RSN while off, not at VDDA, and the replica's diode node is
       joined to G only during PRE, so its drain never rises above RSN. MS still
       has VSG of only the shunt voltage while off. The junction maximum now covers
       the source and drain of every PMOS of the macro against its own well, from
       a list that tools/junctions.py writes from the cells.
     - junction_wake, junction_step
   * - 2
     - The plan let OUT rest at 0 V below about 5 mV, a 4 mV input error where the
       trimmed offset allows 3 mV.
     - serious
     - No floor: G swings to within 0.19 V of VDDA at 2 mV in fast_hot, and the
       output is linear down to 1 mV at every corner without mismatch (hand DC
       runs of the schematic).
     - offset_4mv (trim bench: trimmed DC check at 4 mV, every corner, both VCM
       ends, every sample)
   * - 3
     - The wake bench ran at code 0 only, where the DAC's bias may settle at any
       speed.
     - moderate
     - The wake deck runs codes -15, 0 and +15, each held to its own settled
       value, and reports the latest time.
     - wakeup
   * - 4
     - A load at gm/ID of 5 needs about 0.6 V of VGS at slow_cold, which leaves the
       pair too little VSD, and the mirror pole near 1.7 MHz was missing from the
       phase budget.
     - serious
     - The load is set by headroom instead: W/L 0.5, VGS 0.44 V at slow_cold and
       gm/ID near 9, area from the offset budget. The mirror pole and stage2's gate
       capacitance are in every stab run, which simulates the whole loop.
     - phase_margin, offset_untrimmed, offset_trimmed

Review of the changed plan
--------------------------

The design moved from the plan in several places (G held at RSN while off, an inverted wake timer, a segmented
DAC with a gate loop of its own, no kick of the bias). A fresh reviewer read only the specification and the
changed plan (doc/architecture.md), rebuilt the blocks from it with sizes of its own where the plan gave none, and
simulated them with the kit's models. Its findings are below, with what the built design does.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 33 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Off current estimated at about 335 nA at fast_hot, partly because G held at RSN puts 1.27 V across the
       common source at VGS = 0 (96 nA).
     - serious
     - Does not hold for the built design: the common source has a short-channel source switch on RUN, which the
       plan did not name, and the simulated off current at fast_hot is 165 nA. The plan now names the switch.
     - iq_off
   * - 2
     - A DAC gate loop with no compensation oscillates, and with a large capacitor on BD it settles too late for
       codes ±15 (estimate).
     - serious
     - The built loop has a 0.34 pF hold capacitor with a triode zero (57° to 63° in cell runs). A kick of BD
       during PRE lengthened the settling in cell runs, so there is none. Codes ±15 are in the wake bench; the
       margin at slow_cold is small (see README.md).
     - wakeup
   * - 3
     - The DAC's LSB follows temperature, so range and largest step miss their limits away from the trim
       condition.
     - moderate
     - None needed: range and largest step are rows at the trim condition, as the specification's limits are;
       monotonicity is held at every corner.
     - trim_range_pos, trim_range_neg, trim_step, trim_monotonic
   * - 4
     - At slow MOS with fast passives, t_pre (0.396 µs) may end before the bias is up (0.33 µs to 0.56 µs,
       depending on the mirror sizes).
     - moderate
     - At the three sign-off corners PRE ends after the bias (t_pre 0.41 µs to 0.585 µs) and wake-up holds. The
       crossing runs are not done yet, so the case stays open.
     - signoff/pending (crossings)
   * - 5
     - No CPU budget; the wake bench on the extracted netlist may not fit 30 minutes.
     - moderate
     - The whole sign-off on the schematic takes about 15 minutes on 8 cores (README.md). The extracted netlist
       will be timed when the layouts exist.
     - CI run time
   * - 6
     - A low pulse on EN of 2 ns to 20 ns gives a short or no precharge, which contradicted the plan's "however
       short".
     - minor
     - The wake cell's refill PMOS is now 4 µm wide: 5 ns gives 91 % of t_pre and 10 ns 99 % at slow_cold (hand
       runs of the cell). The plan states 10 ns.
     - hand runs of the wake cell (doc/ctrl_wake.md); the wake bench keeps its 100 ns pulse
   * - 7
     - The wells sit 0.11 V to 0.15 V above TAIL, not 0.15 V, so the tail's headroom was overstated.
     - minor
     - The plan now gives the simulated figures, which the gain bench prints at every corner.
     - gain bench (tail_vsd_min_v, well_reverse_min_v, printed)
   * - 8
     - The junction maximum looked at PMOS only, while the specification's 0.3 V covers every bulk junction.
     - minor
     - tools/junctions.py now lists every NMOS source and drain against the substrate as well. The first run
       found 0.33 V below VSS inside the DAC's select switches at turn-off, which 2 fF wire estimates on those nets
       brought back under the limit.
     - junction_nmos_wake, junction_nmos_step
   * - 9
     - The supply bench passed on a macro that never enables.
     - minor
     - The enabled current counts only when OUT reads 12 times the shunt voltage within 5 %; otherwise it prints
       999 µA.
     - iq_on
   * - 10
     - "tt, 1.1 V, 25 °C" reads as a 1.1 V supply.
     - minor
     - The plan now writes VCM 1.1 V with VDDA 1.2 V.
     - none needed

Review of the first cut
-----------------------

The first cut was read cell by cell and run at the three corners and at seven crossings. Every case below was
measured on the schematic of that version. The fix column says what the design does now, and the last column the
row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 33 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Wake-up at ss, 1.08 V, 105 °C with wcs passives is 2.03 µs, over 2 µs, and 1.87 µs at slow_cold. The trim
       DAC's reference charges its 0.34 pF hold capacitor from about 0.29 µA, so codes ±15 settle 0.6 µs to
       0.8 µs after code 0.
     - serious
     - The DAC is split into its unit array, switches, reference loop and gate-line driver. During PRE a replica
       diode presets the hold capacitor and REF to their settled level, and the follower runs eight times
       stronger. The wake timer is a quarter shorter. Worst hand run on the schematic over tt, slow_cold,
       fast_hot, both VCM ends, codes 0 and ±15 and the crossings ss/105 °C/wcs and ss/0 °C/bcs: 1.58 µs
       (doc/failures/dac-start.md). With the drawn core extracted, the sign-off run (make signoff) gives
       1.41 µs over the three corners and 1.61 µs at ss, 1.08 V, 105 °C (wakeup_slow_hot), and the crossing runs
       at most 1.61 µs (doc/crossings.md).
     - wakeup (extracted core), wakeup_slow_hot
   * - 2
     - The G preset is a PTAT current sized for 25 mV at 25 °C; at 105 °C OUT reaches 380 mV during PRE and dips
       to 245 mV after it.
     - moderate
     - Part of the dip was the DAC and the stage2 load's drain dump, part the preset's level. A preset that is
       right at every input needs the loop itself, so the level was chosen by sweep instead: 1 µA, 1.5 µA and
       2.5 µA gave the same worst wake-up within 0.1 µs once the DAC was fixed, and 2.5 µA stays. Wake-up is held
       at 10 mV, where the loop is slowest, and codes ±15 at 25 mV move the loop as 9 mV and 41 mV would. Two
       other repairs of the dump failed and are recorded in doc/failures/precharge-end.md.
     - wakeup_low_input, wakeup (codes ±15)
   * - 3
     - DS and DR fall to −0.25 V just after EN at slow_cold, 0.05 V from the junction limit.
     - moderate
     - The cause is Cc: the G preset (from BN) pulls G down before the X preset (from BP) can hold X. An NMOS
       follower from VDDA with its gate on BN holds X near 0 V, and its drain is cut by an ENA switch while off.
       The dip fell to −0.06 V (doc/failures/x-below-vss.md).
     - junction_wake (every MOS junction, extracted core)
   * - 4
     - The trim DAC's reference loop has no stability row.
     - moderate
     - A deck opens the loop at the gate-line driver's input. The loop gain at 1 kHz had fallen to 17 dB at
       fast_hot, because REF sat below the gate line and left the reference units out of saturation; a wider level
       shift fixed it (doc/failures/dac-loop-gain.md).
     - dac_phase_margin (55° or more, every corner)
   * - 5
     - trim_step (0.970 mV) and trim_range_pos (12.53 mV) rest on 20 samples.
     - moderate
     - The unit grew from 0.3/30 µm to 0.6/30 µm (1.92 % to 1.61 % σ in a hand mismatch run). make mc runs the
       dac and offset benches with 200 fixed-seed samples at the trim condition: trim_step at most 0.972 mV and
       trim_range_pos at least 12.53 mV over 199 samples; sample 83 gives no value (no operating point at one
       code, doc/failures/operating-point-from-scratch.md).
     - doc/monte-carlo.md
   * - 6
     - With TRIM4 and TRIM3 falling together while enabled, the stack node inside TN3's NOR rises 0.236 V above
       VDDA, and no bench moves the trim pins while enabled.
     - moderate
     - The step deck now changes the code live (0 to −15, −15 to +7, back to −15) and ends with a whole turn-off.
       The node reaches 0.214 V above VDDA at slow_cold. Swapping the NOR's inputs made it 0.33 V at tt, so the
       order stays; the NOR is a kit cell and its inner node cannot be loaded.
     - junction_step
   * - 7
     - A code step while enabled overshoots by about 31 % and settles in 0.79 µs; a 5 ns low glitch on EN restarts
       the wake-up.
     - minor
     - Not a fault. Both go into the datasheet, from runs of the project's own.
     - datasheet (open, signoff/pending)
   * - 8
     - make sim, the README's first command, ends in SIGNOFF ERROR on a fresh clone (--samples 1 is refused).
     - serious
     - make sim runs every bench with --samples 2, and .ci/run runs both README commands.
     - .ci/run

Review of the changed plan (second)
-----------------------------------

The DAC's restructuring changed the architecture, so one fresh reviewer read only the specification and the
changed plan (doc/architecture.md) and simulated parts of it with the kit's models. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 33 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The wake timer follows the passives, not the transistors. At ss, 1.08 V, 0 °C with bcs passives PRE lasts
       0.296 µs while the bias needs about 0.35 µs, so the presets are incomplete when PRE ends.
     - serious
     - Not changed. The presets then help less, but the loop still wakes in time: the worst hand run there was
       1.57 µs on the schematic (code −15, VCM at VDDA), and make crossings gives 1.56 µs there with the drawn
       core extracted (doc/crossings.md). An end of PRE
       that waits for the bias would remove the dependence and is left for later work.
     - doc/crossings.md (ss_cold_bcs)
   * - 2
     - The DAC's step is PTAT, so the step and range limits fail away from 25 °C, and 0.86 mV is not the
       specification's 0.8 mV.
     - moderate
     - None needed: trim_step and trim_range hold at the trim condition, as the specification's limits do, and
       monotonicity at every corner. 0.8 mV would put code 15 exactly on the 12 mV range limit (first review,
       finding 3).
     - trim_step, trim_range_pos, trim_range_neg, trim_monotonic
   * - 3
     - The X clamp is a VDDA-to-VSS path while off (about 25 nA at fast_hot), and MS takes up to 20 nA at 50 mV,
       not a few nA.
     - moderate
     - A short-channel switch on ENA now cuts the clamp's drain, and the plan's budget names both.
     - iq_off
   * - 4
     - A 2 ns low pulse on EN gives no PRE, a power-up with EN high gives none, and the plan said "however short".
     - minor
     - The plan now states the behaviour. A latched PRE is left for later work.
     - doc/architecture.md (Sequencing)
   * - 5
     - END has no hysteresis: 40 mV of 50 MHz ripple made PRE chatter once in a model of the timer.
     - minor
     - Stated in the plan; not changed.
     - doc/architecture.md (Sequencing)
   * - 6
     - No bench judges the junctions over a whole turn-off, where BP rises slowly.
     - minor
     - The step deck ends with EN falling and runs on 2 µs, until BP is back at VDDA.
     - junction_step
   * - 7
     - "Linear down to 1 mV" does not hold at fast_hot with VCM at VDDA (about 2.6 mV), and the wake-up range
       claim covers 9 mV to 41 mV.
     - minor
     - The plan now says what is checked.
     - offset_4mv, wakeup_low_input

Review of the changed plan (third): model, logic and production trim
--------------------------------------------------------------------

The control logic moved from hand-placed cells to RTL through the stock OpenROAD flow, and the behavioural model
and the production trim were added. One fresh reviewer read only the specification, the plan and the three notes
that it points to for these parts (the control logic, the model, the production trim). The reviewer ran nothing.
Its findings, and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 33 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The model read its reference point (G, current, offset) from the amplifier and sense cell closed in a loop at
       25 mV and code 0, and model_agreement compared it at that same point, so the row compared the circuit with
       itself and could not fail.
     - serious
     - The model now solves its loop from the amplifier's own curves (the input difference that holds each G, at
       codes 0, +15 and -15 and three RSN levels, with a servo in the amplifier deck) and the sense cell's own
       curves, never from the two closed together. A row of our own compares model and circuit at 10, 25 and
       50 mV and codes 0, +15 and -15. Tracing the gaps found two real omissions of the model (the trim step's
       dependence on the input level, and the leakage drawn by the input well at fast_hot), both now modelled.
     - model_agreement, model_agreement_range
   * - 2
     - The model was linear with no output ceiling, so a transfer record from it could show no curvature or
       clipping.
     - moderate
     - The curves are used as tables, and the output clips at the sense cell's own ceiling.
     - model_agreement_range; the transfer record in doc/model.md
   * - 3
     - The model's wake-up is 0.2 us to 0.6 us shorter than the circuit's, and nothing gates it.
     - moderate
     - Not fixed. Taking the bias start from VG or TAIL settling was tried and did not describe the circuit
       (doc/model.md). The model's wake-up is printed next to the circuit's in every model run and labelled a
       lower bound in the note, the picture and the datasheet.
     - none; the wakeup rows judge the circuit
   * - 4
     - The production trim wrote a fuse row for every part, also for parts whose output is clipped or whose
       residual after trim is larger than a working DAC can leave.
     - moderate
     - The fuse file has result and reason columns. A part is rejected when its input-referred residual exceeds
       half the trim_step limit, or its output is clipped or flat, and the tool then exits non-zero. make trim
       deletes an old fuse file first.
     - tests/test_trim.py, make trim (in make test)
   * - 5
     - The off current was measured with code 0 on the trim pins only, although the logic's leakage depends on
       them, and the routed logic had taken an sg13g2_inv_8 and drive-2 NORs.
     - moderate
     - The supply deck runs the off window at codes +15, -15 and -0 as well, and prints the worst. Code +15 gave
       302 nA against 300 nA, a real miss. The flow now keeps to the smallest drive of each cell, and the worst
       code gives 251.5 nA (doc/failures/off-current-trim-state.md).
     - iq_off
   * - 6
     - The flow's timing cannot go negative in practice (5 ns of setup slack, hold equal to the path delay), and
       the hazards that matter are untimed: PRE can pulse high at turn-off if END falls before ENA_N rises, and
       ENA and ENA_N drive complementary switches with unequal delays.
     - minor
     - The step deck now prints PRE's peak after EN falls (pre_at_off_v), with no row. No skew limit or data
       check was added to the flow. The junction rows cover the turn-off.
     - junction_step; pre_at_off_v printed
   * - 7
     - The new logic was run on the wake, step and supply benches only, and the logic was instanced second in the
       top cell, so any new route redrew every analog device's mismatch.
     - minor
     - The whole sign-off was run on the new logic. The logic is now instanced last in the top cell and in the
       loop decks; adding a cell to it left the offset of samples 1 and 2 unchanged to 1 nV.
     - every row
   * - 8
     - Nothing confirms the binary search against a sweep of every code on transistor parts.
     - minor
     - Not done. The dac bench sweeps every code at 25 mV on the same 20 samples and trim_monotonic holds there;
       the search itself runs at 5 mV.
     - trim_monotonic
   * - 9
     - The held correction grows by about 27 % at 105 C, so a part that needs most of the +-12 mV range would
       keep more than 3 mV after trim when hot. The offset_trimmed row passes because the 20 samples need codes
       -5 to +3.
     - minor
     - Not changed. The datasheet states it. Over 200 samples the untrimmed offset stayed within -4.35 mV to
       6.75 mV (doc/monte-carlo.md).
     - offset_trimmed (20 samples)

Review of the built IP
----------------------

The signed-off IP was read cell by cell, its layouts measured from the GDS and the extraction, its model and trim
tool read in full and run at tt, and a few cases run by hand at one corner each. The findings bore on production
yield and on what the views claim. What was done about each:

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 37 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Gain error never saw resistor mismatch. R1 was one 1u x 19.2u rppd unit, σ(R2/R1) about 0.4 %, and 30
       samples at fast_hot, VCM 0.95 V read -1.32 % to +0.39 %, so about 1 % of parts missed ±1.5 %.
     - serious
     - R1 and R2 are quads of one 1.5u x 28.8u unit in one row, R1's units in common centroid among R2's, with
       end dummies and a Kelvin connection at RSP (cells/sense.spice gives the placement). σ(R2/R1) is 0.13 % over
       300 seeds of a deck of the sense cell. R2 carries 120 Ω more for the 10 Ω source on RSP. The systematic
       error is explained term by term in doc/sense.md (source, loop, ratio) and lies within ±0.3 % at every
       corner except fast_hot at VCM 0.95 V (-0.36 %), where the loop's finite gain alone takes -0.34 %. A
       sizing of R2 can't take that out without tuning the ratio to one corner, so it stays.
     - gain_error_3sigma (20 samples, every corner, both VCM ends: mean less three sigma -0.78 % at worst, fast_hot, VCM 0.95 V); make mc, 200 samples at fast_hot, VCM 0.95 V: mean -0.372 %, σ 0.135 %, worst -0.669 %
   * - 2
     - The trim did not hold over temperature for large codes. The DAC range grew 24 % from tt to fast_hot (PTAT
       feed) while the offset that it cancels does not. Sample 29 of the 200 (fused at code -8) read -2.79 mV at
       fast_hot, VCM = VDDA.
     - serious
     - The drift was measured first (doc/trim-temperature.md). Five sixths of the DAC feed is now the VGS of a long
       NMOS near its zero-temperature point across rppd, and a sixth stays PTAT. The bias still mirrors IREF into
       the tail and, through the NMOS's bias and the PTAT sixth, into the DAC feed. Parts fused with ±10 mV of
       the fixture's own in series with RSN (codes -11 and +11) keep -0.75 mV to +0.81 mV at every corner and both VCM ends (worst at fast_hot, VCM 0.95 V). The flat feed
       no longer shares the tail's mirror mismatch, which widened the spread of the DAC range
       (doc/failures/dac-range-spread.md): σ of the positive range 0.29 mV over 20 samples against 0.11 mV. Larger devices in the feed's own leg were tried and kept, but the tail's mirror chain now sets most of it. Over 200 samples the range stays at 12.39 mV or more and the largest step at 0.991 mV or less, both met with little margin. The LSB now scales with 1/IREF (datasheet).
     - offset_trimmed_extreme; offset_trimmed; make mc, 200 parts trimmed and read at fast_hot, VCM = VDDA: worst 0.965 mV, σ 0.355 mV
   * - 3
     - Off current 251.5 nA nominal and up to 265 nA over three samples at fast_hot, against 300 nA, at 25 mV only
       and without samples.
     - moderate
     - Switches that hold VDDA while off are stacks of two, the PMOS switches are twice the shortest length, and G
       is held at N1 while off, so MS sits at VSG = 0 (doc/off-current.md gives the budget by device). The off current is 216.5 nA nominal and at most 225.9 nA over 20 samples at 25 mV and 50 mV. The
       goal of 200 nA is not reached: the control logic's 15 kit cells take 129 nA, about 9 nA each, and a shared
       TRIM4 inverter would save about 27 nA through the RTL and the flow. Not done.
     - iq_off_mismatch (20 samples, fast_hot, 25 mV and 50 mV, VCM = VDDA)
   * - 4
     - The behavioural model solved its loop from the transistors' own DC curves held as tables, so its agreement
       could hardly fail, and its wake-up was 30 % to 42 % faster than the circuit's with no overshoot and no row.
     - serious
     - The model is now the loop's equation with scalar parameters from block decks (R1, R2, MS's gm, the
       amplifier's gain, poles, zero and offset with its common-mode shift, each DAC segment's weight, the
       presets, the kick of stage2's switches at END and the first stage's settling bias). No parameter comes
       from the closed loop or the whole circuit (doc/model.md). Its wake-up was brought within +5 % to +9 % of
       the circuit's in three recorded attempts (doc/failures/model-wake-start.md). The range check adds codes
       +5, -10 and +7, whose bits are unequal.
     - model_wakeup (±20 %); model_agreement_range; model_gain_error
   * - 5
     - The pair's n-well junction capacitance (about 44 fF a well) was in no whole-circuit bench, because Magic's
       extraction leaves it out.
     - moderate
     - The amplifier cell carries the kit's ddnwpsub diode on IN_S and IN_R, sized from the drawn wells, until the
       extraction carries them. Phase margin stays 63.7° or more at fast_hot.
     - phase_margin; wakeup; bdpair cin_s
   * - 6
     - Wake-up overshoots (450 mV against 300 mV at tt, VCM = VDDA), so the wake time is the overshoot's recovery,
       and the 1 µs stretch row was missed with no attempt recorded.
     - moderate
     - Not fixed. The cause is the bias chain: BP slews for 0.3 µs and the tail, the pair's gate bias and the DAC's
       reference start after it, so the first stage is still starting at END. Three attempts are recorded in
       doc/failures/wake-stretch.md (a longer precharge, stage2's load switch at its source, a start boost of BP);
       none improved the worst case. A preset of the pair's gate bias and the DAC's gate line, or an END that waits
       for the bias, changes the plan and is left for later.
     - wakeup_stretch (stretch, missed); wakeup
   * - 7
     - RSN and nodes held at it drive p+ diffusions in wells tied to VDDA, so the shunt rail back-powers VDDA when
       VDDA is off, and the datasheet had no absolute maximum or sequencing rule.
     - moderate
     - The datasheet gives absolute maximum ratings and power sequencing from the sequence deck of our own (VDDA
       off, floating and ramping with the rail live at 1.1 V, the pins beyond their range). The wells were not
       moved. G's off switch now holds G at N1, so that path runs through R1.
     - the sequence deck (no row), recorded in the datasheet
   * - 8
     - With IREF absent, OUT reads near 0 V on a live rail, which telemetry would read as no load.
     - minor
     - The datasheet states it, with OUT from the sequence deck.
     - datasheet
   * - 9
     - The crossings record predates the routed logic, and CI took 29 min to 34 min on 8 cores, about 240
       core-minutes. The trim search ran three times in make test.
     - moderate
     - .ci/run prints its CPU and wall time. The step and wake transients take a 10 ns step cap and the supply
       deck is one transient (doc/ci-cost.md records each saving). make trim reads the search back from the
       sign-off's own trim runs, so each part is searched once. CI still takes more than 180 CPU minutes: the sign-off of caelis alone took 172 CPU minutes before the last two cuts (the dac bench's slope from one sweep, and 4 µs wake windows), and the attempts to cut the dac bench further are recorded in doc/ci-cost.md. The crossings were not rerun (make
       crossings, outside CI): doc/crossings.md still names the earlier logic.
     - the CI log; doc/ci-cost.md

Review of the changed plan (fourth): resistors, DAC feed, off state, model
--------------------------------------------------------------------------

The gain resistors, the DAC's reference feed, the off state, the pair's well diodes and the behavioural model
changed the plan. One fresh reviewer read only the specification and the changed plan (doc/architecture.md), and
simulated single devices and small parts with the kit's models (the feed's NMOS and the rppd unit over corners and
temperature, one side of the pair, MS, the kit's n-well diode). The reviewer ran none of the project's benches.
Its findings, and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 37 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The DAC's preset during PRE is still fed from one BP finger (PTAT), while the loop now settles at the mostly
       flat feed. By the reviewer's device figures the preset is 1.24 times the feed at fast_hot and 0.91 times at
       slow_cold, so at codes ±15 the hold capacitor must settle after END.
     - serious
     - Not fixed yet. Measured: at fast_hot the wake bench's worst over codes 0 and ±15 is 1.24 µs at both VCM ends, where the model
       bench's circuit run at code 0 alone gives 1.00 µs and 1.12 µs (VCM 0.95 V and VDDA), so codes ±15 cost up to
       about 0.25 µs there, inside the 2 µs limit. The repair (the preset's replica fed from a copy of the BD feed)
       needs a new port from bias to dacref and is left for the next change of the DAC.
     - wakeup (codes 0 and ±15, every corner)
   * - 2
     - The feed is flat only where the sign-off corners pair the resistor and MOS corners (ss with wcs, ff with
       bcs). At the crossings ss x bcs and ff x wcs the held correction moves about +21 % and -19 % while a
       mismatch offset moves +2 % and -8 %, so a part fused near ±12 mV could land about 2.3 mV off.
     - moderate
     - Not run. The crossings record (make crossings, outside CI) was not rerun with this feed; offset_trimmed_extreme
       runs at the three sign-off corners only. Left for the crossings rerun.
     - offset_trimmed_extreme (three corners)
   * - 3
     - The VGS-over-R generator is a local loop around a 400 kΩ node, with no stability, start-up or settling
       figure of its own in the plan or the benches.
     - moderate
     - Not added. Every whole-circuit transient (wake, step, supply) starts it from off and settles within its
       rows at every corner, which shows it starts and does not ring, but no bench prints its own loop gain.
     - wakeup, junction_wake (indirectly)
   * - 4
     - The model holds MS as one transconductance, so it stays linear below a few millivolts where the circuit's
       output leaves its line, and no agreement point lies below 10 mV.
     - moderate
     - The model note now says the model is meant for 10 mV to 50 mV. No agreement point below 10 mV was added.
     - model_agreement_range (10 mV to 50 mV)
   * - 5
     - The nodes between the DAC's stacked select switches stay above the junction limit only because they carry
       wire estimates; unselected units leave their SEG lines floating.
     - moderate
     - Not changed (the switches predate this change). The junction rows run with the estimates in place.
     - junction_wake, junction_step
   * - 6
     - The model's wake-up tolerance of ±20 % lets the model read faster than the part.
     - minor
     - model_wakeup is now one-sided, from -5 % to +20 %. The model reads 5 % to 9 % slower than the circuit.
     - model_wakeup
   * - 7
     - The 120 Ω piece in R2 tunes the gain to the bench's 10 Ω lead.
     - minor
     - Kept, and the datasheet gives the gain's change with the source's resistance (-0.02 % for each ohm).
     - gain_error, datasheet
   * - 8
     - The kit's ddnwpsub is a deep n-well diode used for a plain n-well, and other separate wells (MS, vgen's
       replica, the G preset's replica) have none.
     - minor
     - The plan says the diodes stand in until the extraction carries the wells. The other wells were not added.
     - phase_margin (pair's wells only)
   * - 9
     - G's off switch holds G at N1 through a PMOS whose well is on VDDA, so with VDDA down and the rail live N1
       forward-biases into the VDDA well through R1.
     - minor
     - The datasheet's sequencing rule covers it (RSP and RSN within 0.3 V of VDDA, from the sequence deck rerun on
       this netlist).
     - the sequence deck (no row), datasheet
   * - 10
     - The trim step is 0.86 mV, not the specification's 0.8 mV nominal, and the range margin now depends on the
       feed's own mismatch.
     - minor
     - The datasheet gives the step, its change with IREF, and the 200-sample range and step (doc/monte-carlo.md).
     - trim_range_pos, trim_range_neg, trim_step; make mc
