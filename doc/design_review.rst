Design review
=============

The plan was reviewed before circuit work began, a second review of the plan and the specification followed, and the first landing was then reviewed from its netlists, benches, waveforms and a whole sign-off run.
Each finding below names its failing case, its severity, the fix, and the run that covers it.
Figures come from schematic simulations named by bench and corner.
A row that says "not yet run" has no covering run in this version.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Speed budgeted at typical current. A constant-gm bias falls to about 0.55 of typical at slow_cold, and a class-A stage 2 then slews 20 pF at 0.8 to 1.0 V/us, so a full-scale step misses 2 us.
     - serious
     - rppd in the beta multiplier, class-AB second stage, tail 14 uA with Cc of 2.2 pF, speed budgets taken at slow_cold.
     - settle at every corner in CI, printing IBIAS, tail and stage-2 currents and the 20 to 80 % slew of both edges; wake at every corner.
   * - R2
     - A low-overdrive mirror cuts off the PMOS pair at a 0.3 V input when the NMOS is weak and hot, so codes up to about 105 fail.
     - serious
     - Mirror overdrive at most 0.134 V at every corner (36 um by 3.6 um), pair 160 um2 and mirror 130 um2, pair n-well tied to the tail, mirror degeneration of 10 kohm.
     - linearity (all 256 codes) at every corner with 5 samples in CI; buffer_dc at the four corners and at sf and fs, printing the pair's Vsd and the output devices' Vds at 0.3 V and 1.296 V.
   * - R3
     - A fixed count never sees AVDD or the bias, so the switch can close on an unbiased buffer, and VFB floats in power-down.
     - serious
     - BGOOD from the bias, shifted down to DVDD, resets the sequencer asynchronously, and the 8-cycle count starts after a two-stage synchroniser. VFB is clamped to VSS in power-down.
     - wake at every corner in CI, printing the BGOOD and SWEN times and VFB when SWEN rises; seq bench at typical, slow_cold and fast_hot; supplies_modes at slow_cold in CI (DVDD first, a power-down pulse in the count, an AVDD dip to 1.2 V); the wake-up at four clock phases at slow_cold in make modes; the Icarus logic bench around the model (wake-up at five clock phases, BGOOD falling while active, a power-down pulse and a stopped clock in the count) and the reset test, logic_bench and logic_reset in CI, with the count-of-seven fault caught.
   * - R4
     - AVDD up with DVDD absent leaves every level-shifter latch to mismatch, so PD can come up active and SWEN closed.
     - serious
     - Fail-safe PD and SWEN level shifters. PD is inverted on DVDD before its shifter, so a missing DVDD reads as power-down.
     - supplies_dvdd_absent (AVDD ramped to the corner supply in 10 us, DVDD at 0 V) at every corner with 5 samples in CI; lshift_failsafe with 5 samples at every corner.
   * - R5
     - The start-up device injects current while the power-down clamps keep the loop off, about 1 uA at fast_hot.
     - serious
     - The start-up device is driven by a NOR of ENB and the bias-check node, so it is off in power-down and after start.
     - power at every corner at 3.6 V and 125 C in CI; bias_pd at the four corners, printing the start-up branch current; startup at every corner in CI.
   * - R6
     - Rows 7 and 8 swapped read code 128 only 1 LSB low, which the mid-code row can miss.
     - serious
     - Rows 8 and 9 are swapped instead, so code 128 reads tap 159, aimed at function_typical.
     - The planted fault decoder_rows_8_9_swapped in CI.
   * - R7
     - Pre-settling VFB does not give the load a clean step, since 20 pF at VSS pulls VFB down when the switch closes.
     - minor
     - The connect step is budgeted as a full slew.
     - wake at every corner in CI, printing VFB when SWEN rises and VOUT's settling.
   * - R8
     - The level shifter's weakest drive (DVDD 1.08 V, AVDD 3.6 V, cold, sf) is in no locked corner.
     - minor
     - Added to the crossings.
     - lshift on the fail-safe shifter at sf, -40 C, AVDD 3.6 V, DVDD 1.08 V with 5 samples, 10.6 ns worst against 30 ns. The gated plain shifter of the code bits has not been run at that crossing.
   * - R9
     - A startup row timed from the ramp's start always fails, and timed from its end it can go negative.
     - minor
     - start_us is timed from the later of AVDD at 95 % and PD falling, and is 0 where the bias already runs.
     - startup at every corner in CI.
   * - R10
     - The faults were budgeted at 10 CPU-minutes.
     - minor
     - The CPU time of each bench is recorded from the whole run.
     - The whole sign-off run; see the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - BGOOD tripping at half the nominal current leaves too little margin at slow_cold, where the bias sits near 0.55 of typical and a pair offset moves it by 10 %, so some parts never wake.
     - serious
     - The bias check trips at 0.13 to 0.20 of the corner's own bias current, at most 0.50 uA, below 0.3 of the typical current.
     - startup at slow_cold with 30 samples: BGOOD rose in every sample, IBIAS 1.62 to 2.17 uA. wake_mismatch (the macro's wake-up at slow_cold, 5 samples) in CI.
   * - S2
     - During a slow AVDD ramp BGOOD rises near 1.4 V, long before the PMOS pair has headroom at code 255, so READY is high while VOUT is wrong.
     - serious
     - BGOOD also needs a headroom check: a replica of the tail and pair with its gate on VREFH, the pair device at the pair's current density, tripping at 2.48 to 2.79 V over the corners and crossings with 0.065 to 0.12 V of hysteresis.
     - bias_headroom at the four corners and in make crossings, 0.063 to 0.18 V above the lowest supply of a stand-in input stage. ramp_ready_error (supplies_ramp, slow_cold) in CI fails when READY is high while VOUT is more than 0.5 LSB from code 255; make modes runs it at every corner.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The linearity bench read the string nodes by name, so no linearity figure saw the decoder or the tap matrix, and an extracted core has no such nodes.
     - serious
     - The linearity bench selects every code through the row and column switches (selects driven at AVDD level) and reads TAP and VOUT at each. The decode bench checks the decoder's one-hot patterns at all 256 codes.
     - linearity (5 samples) and decode at every corner in CI, on the extracted core; the rows 8 and 9 fault against the decode row in CI.
   * - L2
     - Code steps made the new select before breaking the old one, and power-down turned every select on, so the string was shorted through the matrix at each step and wake-up.
     - serious
     - Break-before-make through slow-rising predecode gates, code 0 selected in power-down with only the top cut switch open.
     - decode_gap at every corner in CI (row decode_gap, at least 1 ns); settle and wake print the charge and peak current of each reference pin.
   * - L3
     - Four review runs stopped with a time step too small: the full-scale fall at fast and cold, the re-wake after a power-down pulse at slow_cold, a wake-up after a long power-down at fast and cold, and an AVDD dip at slow_cold.
     - serious
     - Break-before-make and code 0 in power-down remove the reference kick. Every reference pin has 54 ohm and 5 pF. The macro benches start from the operating point in power-down with both supplies up (the DVDD-first case from DVDD alone), because supply ramps from 0 V at -40 C stopped runs, and take steps of at most 5 ns where the logic switches. Each node carries 0.5 fF of wiring, which the standard cells' netlists leave out and without which runs stopped where the sequencer's flops switched, and 1 Tohm to ground, because nodes with no DC path in power-down (the bias resistor chain behind its cut switches) made the operating point singular at -40 C.
     - settle_fast_cold and wake_fast_cold (fast_hot at -40 C), pulse_count, dip_ready, dip_switch, dip_vout and modes_ready_error (supplies_modes, slow_cold) in CI.
   * - L4
     - The stability bench set its input at 0.8 V only, while the margin is lowest at 0.3 V.
     - minor
     - The bench takes the lowest margin of inputs at 0.3, 0.8 and 1.3 V, switch closed and open. Cc went from 2.2 to 3.0 pF for margin at the bottom of the range.
     - stability at every corner and stability_fast_cold in CI.
   * - L5
     - A full-scale fall undershot by 23 to 34 mV.
     - minor
     - The settle bench prints the overshoot of both edges; Cc of 3.0 pF halves the undershoot.
     - settle at every corner and settle_fast_cold in CI.
   * - L6
     - READY rose with SWEN while VOUT still slewed.
     - minor
     - READY follows SWEN by four clock cycles.
     - wake_ready at every corner in CI (VOUT error when READY rises); modes_ready_error and ramp_ready_error in CI; the logic bench checks that READY is never high while the model's VOUT is more than 0.5 LSB from its code.
   * - L7
     - The wake bench released power-down 2 us after the supplies rose, and the mode cases and the wake-up with mismatch were not run.
     - minor
     - The wake bench starts from the operating point in power-down, which is the state that a long power-down approaches, with every node at its power-down level. The supplies benches cover the power-down pulse, the AVDD dip and a slow AVDD ramp with DVDD first.
     - wake at every corner, wake_mismatch (slow_cold, 5 samples) and the supplies rows in CI; make modes at every corner.
   * - L8
     - No reference current bound can hold even with break-before-make, because a full-scale step recharges TAP and the column lines through the string's end rows, and a string left with every select off would float in power-down.
     - serious
     - Break-before-make is judged as a timing gap; the reference disturbance is reported as charge and peak per pin behind 54 ohm and 5 pF; power-down rests everything at VREFL.
     - decode_gap at every corner; settle and wake figures in CI.
   * - L9
     - CI time: the first landing took 24.8 minutes without the core, the supplies cases or the wake-up with mismatch.
     - serious
     - The DC benches keep the level-shifter latches out of their path, the linearity bench sweeps the selects at DC, the mid-code points use KLU, the decks run their transient once, the mode cases run in CI at their worst corner only, and the decode fault aims at a 30 s bench.
     - the whole sign-off run, with each bench's CPU time in the README.

Review of the whole landing
---------------------------

The landing that completed the specification was read as a design review, with a whole run on a clean clone and further runs at typical, slow_cold and fast and cold.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The decoder's join to the core was exercised at the 16 function codes only, so rows 5 and 6 swapped there passed every row.
     - serious
     - A linearity bench from the converter's code inputs (D and DB at AVDD level) through the decoder, the join, the core and the buffer, reading TAP and VOUT at all 256 codes. A DC sweep through the decoder takes 70 to 100 Newton iterations a code, 4.8 minutes at typical, and fell back to gmin stepping 28 times in 10 minutes at slow_cold, so it runs at typical with nominal devices. The locked dnl and inl rows keep the sweep of the selects through the switches, the core and the buffer, with their samples at every corner, and the decoder's 256 patterns are checked alone at every corner. This falls short of the review's fix, which asked for the locked rows at every corner through the decoder.
     - linearity_path (dnl_path, inl_path) at typical in CI; the planted fault converter_rows_5_6_swapped fails dnl_path (31 LSB at typical); decode_errors at every corner.
   * - T2
     - A wake-up run that ended off its code reported the whole window, which passed the limit.
     - serious
     - A run that ends more than 4 LSB from its code reports one second, which fails every time limit, and each wake run prints its end error.
     - the measurement test of a waveform that never reaches its code; wake, wake_mismatch and wake_end_error (the end error of the five samples, reported) in CI.
   * - T3
     - The READY check left out the 1 us AVDD fall, in which READY stays high while VOUT is 4.7 to 5.1 LSB off.
     - serious
     - The window is gone, and supplies_modes prints when READY falls. The bias-good comparator falls where the static error at code 200 is already 0.41 to 0.48 LSB, so no rate of fall keeps READY valid at slow_cold. Not mended: modes_ready_error stands in the pending list with three recorded attempts (doc/attempts/modes_ready_error.rst), and the datasheet gives the 1 us fall's error.
     - modes_ready_error (supplies_modes, slow_cold) in CI, pending; modes_fall at every corner and ready_dc in make modes.
   * - T4
     - CLK was allowed to stop once READY was high, so a BGOOD dip left the switch open until the clock returned.
     - serious
     - READY low with PD low is the clock request, stated in the datasheet and README.
     - the logic bench's case (CLK stopped after READY, a BGOOD dip, CLK restarted when READY falls, READY back after a full count) in CI; supplies_clock at slow_cold in make modes, with rows of its own (clock_stopped_ready, clock_stopped_error, clock_ready_count, clock_ready_error).
   * - T5
     - Mode changes stopped with a time step too small at slow_cold, and supplies_modes at typical.
     - serious
     - Every stop sat where BGOOD_N moved. It came straight from the hv down-shifter, whose slow edge fed the NOR that resets the flops, so two kit inverters now square it up. KLU stays, since runs without it took 1.75 times as long.
     - supplies_modes at slow_cold in CI, and at every corner in make modes, where modes_codes and modes_pulse keep both review cases at slow_cold.
   * - T6
     - 1 Tohm on every node added about 9.4 nA to the power-down figure.
     - minor
     - rshunt is gone. Minimum clamps gated by ENB hold the bias's resistor chain, its source nodes, the replica chain and the start-up stack at VSS in power-down. cshunt stays until the sequencer is simulated from its extracted layout, and adds 26 % to a string tap's extracted capacitance, 2.4 % to a column line's and 2.2 % to TAP's.
     - power (pd_current) and the supplies benches at every corner in CI without rshunt.
   * - T7
     - A DC sweep of AVDD ended with both fail-safe shifter outputs low at the hot corners.
     - minor
     - That point is a saddle, but the latch also held the active state once DVDD was lost. A pull-up chain on LATCHN now leaves the safe state as the only one.
     - make failsafe (DC point, a 1 ms ramp and a loss of DVDD, five samples, at the four corners and sf and fs hot, doc/failsafe.rst); lshift_failsafe and supplies_dvdd_absent in CI.
   * - T8
     - READY's error at the wake-up held the static offset, so the settling part of it was unknown.
     - minor
     - Each wake run prints READY's error against VOUT's own settled value.
     - wake_ready_settled (five samples at slow_cold, within 0.5 LSB) in CI.
   * - T9
     - The README claimed that the row order cancels a gradient in both directions.
     - minor
     - README and datasheet give each direction: the order cuts the y figure eightfold, and x keeps the serpentine's own 0.0019 LSB at 1 %/mm.
     - gradient_inl in make test.
   * - T10
     - With AVDD and DVDD at 0 V and the references up, VREFH sourced 2.8 to 4.6 mA into AVDD through a PMOS junction of the top cut switch.
     - serious
     - Both cut switches are NMOS only, redrawn in the core's layout, so no junction at either reference pin conducts into an absent AVDD.
     - refs_vrefh_current and refs_vrefl_current (supplies_refs, at most 1 uA, every corner) in CI; the core's DRC, LVS and DNL in the pulvid_core configuration.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A ramp generator in the macro stops ramping when the clock stops on READY.
     - serious
     - No ramp generator; the clock request stays READY low with PD low.
     - the logic bench's clock-request case in CI.
   * - P2
     - Nothing in the plan held a single-code step across a row boundary within 0.5 LSB of its direction.
     - serious
     - A change of any code bit after the shifters fires a one-shot of about 250 ns that opens the output switch with the pull-down off, so the load holds VOUT while VFB settles.
     - glitch (all 15 boundaries both ways, in three runs) at fast_hot, its worst corner, in CI and at every corner in make glitch (doc/glitch.rst); glitch_midscale (127 to 128 and back) at typical in CI; oneshot (hold and restart within 150 to 400 ns) at every corner in CI; the planted fault deglitch_pulldown_on_hold fails glitch_midscale.
   * - P3
     - Dropping cshunt brings back the stops at flop events.
     - serious
     - cshunt stays until the sequencer is simulated from its extracted layout; rshunt goes with DC paths in the circuit.
     - every CI run completes; the design notes give cshunt's share on the drawn core.
   * - P4
     - The ramp logic grows the sequencer eightfold and the clocked benches with it.
     - serious
     - No ramp logic in the macro; the chip's controller steps D.
     - the CPU time of each bench in the README.
   * - P5
     - Soft start from code 0 still connects at full slew.
     - minor
     - Moot without the ramp generator; the wake-up from VSS to the code is in the datasheet.
     - the wake plot in the datasheet.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - ss, bcs passives, 125 C, 3.0 V: bias-good trip 3.02 V at mean plus 3 sigma; some parts never wake.
     - serious
     - Replica pair device at the buffer pair's density.
     - pulvid_crossing in CI, 30 samples; make crossings.
