Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the change that cured it.
The figures name the bench and corner of the run that showed them.

Core
----

Whole-macro operating point did not converge
   The midcode bench failed at typical after four minutes of gmin and source stepping, and the core alone sat at 1.52 V with VREFL sinking 1.2 mA.
   The cut switches had been written drain, source, gate, body, so each string end was driven through a gate. The kit's MOS order is drain, gate, source, body.
   The core netlist writer now writes the cut switches gate-first. The operating point of the whole macro solves in 5 s, and the cut switches measure about 100 ohm (top) and 64 ohm (bottom) at typical.

Control nets shorted by name
   In the settling bench TAP and VFB reached code 255 within 0.3 us, but VOUT crept up at about 0.2 V/us (settle, typical).
   The analog section named its level-shifted switch control swen, next to its port SWEN, and SPICE does not tell case apart, so the SWEN shifter's input was tied to its output.
   The AVDD-level control nets are now called en_h, enb_h, swen_h and swenb_h. Settling is 0.52 us at typical.

Code level shifters drew 471 uA with DVDD absent
   With AVDD ramped to 3.6 V and DVDD at 0 V, PD stayed asserted and the switch open, but AVDD drew 471 uA (supplies_dvdd_absent, typical).
   The plain level shifter's latch has no pull-down with both inputs at 0 V, so one latch node floated to 1.8 V and the output inverters and the decoder conducted.
   Every code bit first moved to the fail-safe shifter, but its hold chain then drew 209 to 224 nA in power-down for each high bit at slow_cold (power, code 128), over the 200 nA limit on its own.
   The plain shifter's output inverters are now NOR gates with ENB, so both outputs sit low in power-down whatever the latch holds, and no output stage conducts.

Macro runs stopped at the initial operating point
   wake at slow_cold and function at typical stopped with the transient operating point failing, in power-down with the string and TAP floating behind open switches.
   The clocked benches then ramped both supplies and the references from 0 V. Power-down now selects code 0 with the bottom cut switch on, so the string and TAP no longer float, and the benches start from the operating point in power-down (see the last entry).

Time step too small at clock edges
   The clocked benches stopped at a clock edge with a time step of 1e-20 s, reported on the PD, CLK or sequencer nodes, when the largest step was 10 or 20 ns.
   A largest step of 5 ns clears it, at about 40 % more CPU time in those benches. The clock also stops low once the wake-up is over, to keep them short.

Operating point lost in some mismatch samples
   With the KLU solver for every bench, one of 20 linearity samples and two of 120 mid-code samples stopped at the operating point (typical). With the default solver, sample 1 of the mid-code bench still failed after the shifters were gated.
   The mid-code bench keeps the default solver and allows 500 Newton iterations before gmin stepping, which solves that sample in 16 s. The linearity bench uses KLU with the same allowance, and its 20 samples converged. KLU stays in the transient benches, where it is about 1.5 times faster.
   A power-up transient in place of the mid-code operating point gave the same figures but stopped at a time step of 6e-20 s in one of 30 samples (typical), so it was not kept.

Linearity sweep of the code did not converge
   A DC sweep of all 256 codes through the level shifters and decoder needed gmin stepping at almost every point and stopped near code 186 after 15 minutes (linearity, typical). A transient sweep needs more than 0.5 us a code to settle to 0.1 LSB.
   No DC current flows through the tap matrix, so the bench reads the 256 string taps from one operating point and takes the buffer's transfer from VREFL swept at code 0 through the same switches. VOUT at code k is that transfer at tap k, and a sample runs in about 30 s.

Every select on in power-down
   The code shifters held D and DB both low in power-down, so every row and column select was on and the string was shorted through the matrix at each wake-up (0.34 to 0.51 mA at the reference pins in the review's runs).
   DB is now NAND(latch, EN) inside the shifter, so power-down selects code 0, and only the top cut switch opens while the bottom one is held on. The string, the column lines and TAP rest at VREFL.

New select made before the old one broke
   The old decoder closed the new row or column 0.84 to 0.98 ns before it opened the old one on code steps (decode_gap, typical and slow_cold, power-down step left out).
   The 16 predecode NOR gates now pull down fast and rise 5 to 14 ns late, through a weak PMOS stack into a 4 um by 4 um cap_cmim, and the shifters hold D and DB both high while a bit changes. The least gap is 6.2 ns at typical and 6.6 ns at slow_cold.
   The reference peaks stayed near 0.23 and 0.29 mA with either decoder (decode_gap, typical), because they come from recharging TAP and the column lines, not from the overlap.

Linearity sweep through the decoder needed gmin stepping
   A DC sweep of the code bits through the decoder, with the buffer's loop closed around TAP, fell back to gmin stepping at 24 of 128 points (typical), and a whole sweep took over 15 minutes. Each code step flips decoder gates at once, so TAP is left without a path in the first Newton steps and the buffer's loop carries the error.
   The bench now drives the row and column selects at AVDD level, the new line rising before the old one falls, so TAP moves by one LSB without a jump. A sample takes 15 s, and the decode bench checks the decoder's 256 patterns on its own.

Linearity through the decoder fell back to gmin stepping
   Driving the converter's D and DB at AVDD level in code order, with both lines of each changing bit low between codes, the DC sweep fell back to gmin stepping at every row boundary and took 7.1 minutes at typical (linearity_path). A change of D4 with both its lines low turns every column line on through the fold, so with two rows selected 32 taps are shorted to TAP and to one another. Swapping D and DB in one step fell back to gmin stepping at almost every code, even with 1,000 Newton iterations allowed, because the first iterates drive the switch gates far outside the rails.
   The sweep now visits the codes in an order that flips one bit a step and D4 only once, with both lines of that bit low in between, and the deck records the code that each point reads. It takes 4.8 minutes at typical, but at slow_cold it fell back to gmin stepping 28 times in its first 10 minutes and was stopped. Each code step takes 70 to 100 Newton iterations in the decoder alone, because its stack nodes converge slowly, against about 5 for a step of the selects.
   The locked linearity rows therefore keep the sweep of the selects at AVDD level through the switches, the core and the buffer, with its samples at every corner, and linearity_path sweeps the whole path from the code inputs at typical with nominal devices (rows dnl_path and inl_path). The decode row checks the decoder's 256 patterns alone at every corner.

Taps 0.2 mV off at the default tolerance
   With reltol 1e-4 some taps of the DC sweep settled 0.2 mV away from their neighbours' line, 0.05 LSB of DNL with no mismatch at all (linearity, typical, code 15, then code 13 on a rerun).
   The linearity and mid-code benches set reltol 1e-6, which brings the nominal DNL to 1e-4 LSB.

Complement selects left floating in the linearity bench
   A sweep ran for over 10 minutes with no gmin message after the select tables moved to the core bench's writer, which names the complement sources row0b_src where the bench's resistors read rowb0_src.
   The bench's resistors now take the writer's names, and the sweep takes 15 s again.

References up with AVDD at 0 V drew milliamperes
   With VREFH and VREFL up behind their 54 ohm and AVDD and DVDD held at 0 V, VREFH sourced 3.37 mA at typical, 2.79 mA at slow_cold, 4.15 mA at slow_hot and 4.56 mA at fast_hot, and sat at 1.06 to 1.14 V (supplies_refs, with the node shunts of that time). VREFL took 13 to 43 uA of it back through the string.
   The top cut switch had a PMOS whose n-well was on AVDD. With AVDD at 0 V its junctions at VREFH were forward-biased into the well, and its gate (ENB, also at 0 V) left its channel on, so VREFH also drove the string.
   Both cut switches are now NMOS alone. The top one (60 um, 10 fingers) passes 1.3 V with EN at AVDD level and measures 41 ohm at typical, 47 ohm at slow_cold and 87 ohm at slow_hot. The bottom one (30 um, 5 fingers) has about twice the overdrive at 0.3 V and stays within 16 ohm of the top one at the four corners and the sf, fs and fast and cold crossings, about 0.06 mV at mid-code. The old pair differed by 100 ohm at slow_hot. Nothing else reaches AVDD from a reference pin: the bias takes VREFH on two gates only, and the row switches' PMOS junctions see the string, which floats once both cut switches are off. VREFH now sources at most 1.4 nA and VREFL 0.25 nA (supplies_refs, fast_hot, no node shunts).

Buffer
------

Mirror overdrive of 0.226 V at fast_hot
   The first mirror (26 um by 5 um) had too small a W/L at the fast bias current.
   It is now 36 um by 3.6 um, the same 130 um2 at W/L 10.

Offset of 0.76 to 0.89 mV at fast_hot after the mirror was widened
   The mirror diode sat 78 mV below the first-stage output, so the two mirror devices ran at different drain voltages.
   The output NMOS and its class-AB loop diode now run at half the current density (48 um and 2 um), which pulls the first-stage output down to match.

Output switch of only 0.54 to 0.76 kohm at typical
   The first switch (3 um NMOS, 6 um PMOS) was too wide to isolate the load.
   A 1.4 um NMOS gives 1 kohm at 0.3 V cold, and a 10 um PMOS helps near 1.3 V when hot.

Rising slew of 1.90 to 1.98 V/us at slow_cold and slow_hot
   7.7 uA of tail current into 3 pF was not enough.
   Cc is now 2.2 pF, and the nulling resistor went from 6 to 10 kohm, which brought the typical phase margin back from 59.4 to about 64 degrees.

Random offset of 3.75 mV (3 sigma)
   The mirror's gm was 1.28 times the pair's, so the mirror alone gave 1.11 mV sigma.
   10 kohm of rppd source degeneration under each mirror device brings the 3-sigma offset to 2.83 mV (buffer_dc, 30 samples, typical).

Phase margin of 48.9 degrees at slow_cold
   The output NMOS had been shrunk to 12 um to raise the first-stage output, and the lower gm2 cost the margin.
   The 48 um device stays, and the mirror diode level is set through the mirror's W/L instead.

IBIAS node loaded with about 2 pF
   The tail (560 um2) was mirrored straight from IBIAS, which slowed wake-up by about 1.4 us at slow_cold.
   The tail now has its own short-channel diode fed from the NMOS bias line. Long devices remain only where the top and bottom class-AB currents must match.

Buffer woke 2.5 us late at slow_cold
   After that split the NMOS bias line carried 480 um2 of 20 um long gates, charged from 1 uA.
   Fingers of 1 um by 10 um (120 um2 in all) bring VFB to its code within about 1.4 us of EN at slow_cold.

Fall undershoot of 23 to 28 mV
   A full-scale fall to code 0 undershot by 27.5 mV at typical and 23.3 mV at slow_cold (settle), with a phase margin of 59.9 degrees at a 0.3 V input (stability, typical).
   Cc went from 2.2 to 3.0 pF. The margin at 0.3 V is 68.8 degrees, the undershoot 11.6 mV (typical) and 11.0 mV (slow_cold), and the slow_cold slew 2.7 and 2.9 V/us, which keeps the 2 V/us budget. Settling went from 0.57 to 0.67 us at slow_cold.

Bias
----

Bias-good trip at 2.95 V at ss with bcs passives and 125 C
   On a 1 ms ramp to 3.0 V the rising trip was 2.953 V with nominal devices, and over 30 mismatch samples its mean plus 3 sigma was 3.024 V, with one sample that never raised BGOOD at 3.0 V (pulvid_crossing, slow_hot_bcs, cd97614). The margin over the stand-in input stage ran from 0.10 V at slow_cold to 0.34 V there.
   The replica pair device MP8 ran at about four times the buffer pair's current density, so its Vsg exceeded the pair's by an overdrive-sized term. Like the drop across R5 and R6, that term scales with the constant-gm bias, which rises with temperature and as rppd falls, so the margin tripled from the cold to the hot and low-resistance end.
   MP8 now runs at the pair's density, and the replica carries twice the current through half the resistance, so that H charges sooner at the wake-up. The trip is 2.55 to 2.66 V at the corners with a margin of 0.065 to 0.15 V (bias_headroom), its mean plus 3 sigma at slow_hot_bcs is 2.873 V, and BGOOD rises 0.15 to 0.23 us after the release of PD, against 0.18 to 0.33 us before (wake). Of the 27 mV sigma at slow_hot_bcs, the beta multiplier's core (MP1, MP2, MN1, MN2 and R1 to R4) gives 27 mV on its own and the rest of the cell 5 mV, so larger comparator devices would not narrow it.

Bias-good ramp stopped at fs hot (open)
   bias_headroom at fs, 3.0 V and 125 C stopped with a time step too small at 0.899 ms, AVDD at 2.668 V on the ramp, as H rose through 1.08 V and GB fell through 2.04 V (make crossings on 641dff1). The same deck ran through at largest steps of 50, 100 and 400 ns, and 1 of 78 runs of it stopped (13 corners and crossings, largest steps of 50 to 400 ns).
   H and GB regenerate together through MN11, the hysteresis switch, and GB carries only a 5 fF estimate against H's 19 fF.
   A 19 fF MIM capacitor on GB let all 78 runs end, but in the whole run of that circuit (89511ea) the DVDD-absent ramp at slow_cold, sample 2, stopped at 2.70 us, AVDD at 0.97 V, with the fail-safe shifters' stack nodes at -6.3 V (PU1) and +3.0 V (HOLD1) (see "DVDD-absent ramp stopped at typical"). The capacitor was taken out again, and the case at fs hot stands in signoff/pending.

Level shifters and sequencer
----------------------------

Fail-safe level shifter came up with OUT high
   With DVDD at 0 V the AVDD ramp left OUT at 1.26 V and 48 uA flowing at typical (1.60 V and 77 uA at sf, cold). The long hold NMOS is far weaker than the latch PMOS when AVDD crosses threshold, and its gate area couples the latch up with AVDD.
   A 6 um by 6 um cap_cmim from AVDD to one latch node and another from the other node to VSS set the latch before any device conducts. The hold device stays for the DC case.

Fail-safe output bump during the ramp
   OUT rose to 0.27 V (typical) and 0.37 V (sf, cold) near AVDD = 0.45 V, with the latch resolved the right way.
   Junction and overlap coupling lift OUT before its NMOS conducts. A 4 um by 4 um cap_cmim from OUT to VSS holds it at 16 to 39 mV.

Fail-safe shifter kept its active state without DVDD
   A DC sweep of AVDD with DVDD at 0 V ended with OUT near 0 V and OUTB near 0 V as well (lshift_failsafe_dc, slow_hot, sf_hot and fs_hot), and the operating point at the full supply landed there at every corner. At fast_hot that point is LATCHN at 2.76 V, LATCHP at 3.37 V and 6.3 uA from AVDD. It is the saddle between two stable states and not a third one: a transient of 2 ms from it ended in the safe state at slow_cold, slow_hot and fs_hot, but in the active state (OUT at 3.6 V, 250 nA in the hold chain) at fast_hot, still at the saddle at sf_hot, and at OUT 0.15 V with OUTB low and 29 uA at typical.
   The latch is bistable whenever IN and INB are both low. Its hold chain pulls LATCHP down only against a cross-coupled PMOS that is off, so nothing but junction leakage acts on LATCHN, and at the hot corners the leakage of the 2 um input NMOS pulls it down. With DVDD taken away while the shifter was active, OUT stayed at AVDD at every corner (lshift_failsafe_loss, nominal devices, where OUT never fell in the 90 us after the loss), so a lost DVDD left the macro active with the switch closed. The 10 us and 1 ms ramps held the safe state only because the capacitors set the latch at power-up.
   A chain of four 0.3 um by 100 um PMOS with their gates at VSS now pulls LATCHN up, the mirror of the hold chain on LATCHP, so the safe state is the only one without DVDD. The DC sweep, the operating point and 2 ms after it end in the safe state, a loss of DVDD returns OUT to VSS 1.8 to 2.7 us after DVDD starts to fall, and the 1 ms ramp holds OUT below 0.14 V (make failsafe, five samples at the four corners and at sf_hot and fs_hot). While IN is high the chain draws 40 to 120 nA through the input NMOS (lshift, idle_high_na at the crossings), and the delay grew by at most 1.3 ns, to 25.1 ns at slow_hot. Its gate area takes some microseconds to recharge after IN falls, so lshift reads up to 10 nA with IN low at the hot corners, 4 us after the edge, where it read under 1 nA. The settled current with IN low is unchanged.

Sequencer bench stopped at slow_cold
   ngspice reported a time step too small on CLK at the BGOOD_N reset edge.
   The clock and control nets had no capacitance behind their source resistors. Wire loads of 20, 10 and 10 fF on CLK, PD and BGOOD_N cured it.

Sequencer netlist without supplies or subcircuit line
   yosys left the cells' VDD and VSS pins open and wrote the top module flat.
   The synthesis script connects each cell's supplies to DVDD and VSS and clears the top attribute before the netlist is written. A port-order check against the kit's SPICE follows every synthesis.

Idle currents misread in the level-shifter bench
   The first averaging window overlapped the next input edge, and the 400 um hold chain takes several hundred ns to settle.
   Input edges are now 5 us apart and currents are averaged over the last microsecond before each edge.

Deglitched steps
----------------

VOUT moved against steps across a row boundary
   A first cut of the glitch bench on the converter without the hold gave 1.51 LSB against the step on 128 to 127 and 0.56 LSB on 127 to 128 (typical), while VFB moved 1.4 to 1.8 LSB the wrong way on 15 to 16 and back. The 16 column lines recharge to the new row's taps and disturb the string near the selected tap.
   The code shifters hold D and DB both high for 1 to 2 ns while a bit changes, which now resets a one-shot. The output switch opens 2.6 to 4.9 ns after the code edge at the pin, before the new selects close, and stays open for 239 to 260 ns at typical with the pull-down off. The worst step against its direction is 0.043 to 0.063 LSB over the four corners (glitch), most of it the charge that the switch puts onto VOUT as it opens, which is positive and so counts only on falling steps.

Time step too small at the end of a hold
   The glitch bench stopped at typical, 240 ns into the hold after the jump from 175 to 191 (29.44 us), as the one-shot tripped. In the first cut the trip inverter drove HOLDB itself, so its slow edge switched the bias off, and the mirror stopped emptying the capacitor just as the latch began to. On its own at slow_cold, HOLDB crept from 0.1 to 0.7 V over 10 ns before it snapped.
   Two inverters now square the trip before HOLDB, and the bias turns off from HOLDB, after the latch has emptied the capacitor. The trip completes within 1 ns.
   The function bench at typical then stopped at 8.70 us, 260 ns after the step from 15 to 16, with the trip inverter's output at 0.34 V and rising. The same deck ran through without KLU (16 CPU-minutes against 7), and with KLU once the trip node carried 5 fF. The one-shot's TRIP and HOLD nodes now carry wire estimates of 5 fF, with which the function and glitch benches ran to their ends at typical. The glitch runs at slow_cold, slow_hot and fast_hot were made before these estimates.

Droop read from the switch's closing edges
   The first glitch runs gave a droop of 0.0068 LSB at typical and 0.036 LSB at slow_cold on some steps and almost none on others, although VOUT stayed within 1 uV through every hold. The PMOS gate of the switch starts to fall and couples onto VOUT before the NMOS gate rises, and the solver sometimes took both closing edges in one step, so an interpolated reading at the edge caught part of the closing.
   The droop now ends on the last sample at least 2 ns before either gate starts to move. It reads 7e-6 LSB at typical and 0.00018 LSB at slow_hot.

Hold times in two groups 20 ns apart
   The glitch bench gives holds of 239 and 260 ns at typical and 194 and 216 ns at fast_hot. The capacitor ramps linearly, so the solver takes its largest step of 20 ns there, and the trip starts at the first time point past its threshold.
   The bench reports the range. The oneshot bench times one bit's shifter, the detector and the one-shot with steps of at most 1 ns, and holds the switch open for 258 ns at typical, 310 ns at slow_cold, 326 ns at slow_hot and 214 ns at fast_hot from the code edge at the pin, opening it 2.6 to 4.9 ns after that edge.

Function missed at slow_hot once the hold was in
   The whole run at 1d77253 gave 1.93 LSB at slow_hot on the function row (limit 1.5). The errors were at the codes reached by the longer steps: 1.93 LSB at 127 (after 64), 1.80 at 63 (after 17), 1.41 at 191 (after 129) and 0.81 at 15 (after 1), and 0.1 LSB or less after each one-code step (function, slow_hot). The bench read VOUT 0.64 us after each step. Through the whole macro the hold keeps the switch open for about 0.33 us at slow_hot, so VOUT had only 0.31 us to follow VFB, and it was still coming down from an overshoot of 2.3 LSB at 0.55 us. A full-scale step settles to 0.5 LSB in 0.92 us at slow_hot with the hold (settle, slow_hot, c06f5d1's tree), within the 2 us of the specification, so the bench read a settling output, not a settled one.
   The bench now holds a code 1.2 us after a step of more than one code and 0.65 us after a one-code step, and the run ends at 20.1 us in place of 16.25 us. function at slow_hot gives 0.33 LSB (limit 1.5), with the largest error at 239 (signoff sim, slow_hot, c06f5d1's tree). The circuit is unchanged.

Time step too small as the one-shot tripped, again
   In the copy with the planted fault (the pull-down on the hold-gated enable), the glitch runs at typical and at one other corner stopped with a time step too small at 3.849 us on vrefh, at the end of the first hold, so the fault was not caught (whole run at 1d77253). Once the bench ran in three parts, part 2 at fast_hot stopped the same way in the product's own circuit, at 11.813 us, 213 ns into the hold after 144 to 143 (signoff sim glitch, fast_hot, c06f5d1's tree). In both, VT was at 1.0 V and falling, TRIP at 0.17 to 0.47 V and rising, and HOLDB, the switch gates and VOUT had not moved yet: the time point failed while the latch transistor M3, whose gate was TRIP, began to conduct, so that the ratioed trip inverter crossed its high-gain region inside the latch's loop. vrefh is only the first node of the deck not tied to a source (see "Runs stopped where BGOOD moved"). Copies of the fast_hot deck ran through 11.84 us with the trapezoidal rule, with gmin at 1e-11 or with 20 fF on TRIP, and with reltol at 1e-3 the fault copy stopped at the release of power-down instead.
   M3 now closes from HOLDB, at the end of the squaring chain, instead of from TRIP. The ramp alone carries VT through the trip inverter's threshold, and the latch closes only once TRIP, HOLD and HOLDB have switched, after which it empties C1 as before, so VT still never rests near the trip. With that change both stopped decks ran through the stopping point (the fault copy to 3.9 us at typical, part 2 to 11.84 us at fast_hot), and make glitch ran all twelve runs to their ends, but the function bench at slow_cold then stopped at 16.711 us, 311 ns after the step from 200 to 239, again at the trip: TRIP rose from 0.49 to 0.77 V in the last accepted step of 1.7 ns, HOLD had just begun to fall and HOLDB had not moved (signoff sim function, slow_cold, 87ce6f4's tree). The same deck stopped at the same instant with 100 Newton iterations a time point in place of 10 (itl4), so the time point did not fail for want of iterations.
   A trial of a Schmitt trigger in place of the trip inverter, which snaps TRIP in 1 to 2 ns, made the stops more frequent: a stress deck of the shifter, the detector and the one-shot with 120 code edges at uneven spacings (benches/oneshot_stress.sp, typed out by benches/oneshot_stress.py, its largest step edited for each trial) stopped at the trip in three and five of eight runs for two sizings (four corners, largest steps of 20 and 5 ns), against two of eight for the first cut and none for the latch from HOLDB. TRIP now carries 19 fF, a MIM capacitor that includes its wire, in place of the 5 fF estimate, which takes its edge from about 8 to about 10 ns at typical and moves the hold by under 2 ns (oneshot: 219 to 332 ns over the corners). The stopped function deck at slow_cold then ran to its end, and the stress deck completed all sixteen runs at largest steps of 20, 10, 5 and 2 ns, as it did with the 5 fF estimate (signoff sim oneshot_stress at the four corners gives the last close at 55.78 to 55.89 us, after the 120th edge). The stops depend on the exact sequence of time steps (the same deck ran through when only its end time or its saved nodes changed), so each of these is evidence of fewer hard points, not a proof; the whole CI run is the check.
   The fault is now also judged on glitch_midscale, single-code steps across mid-scale alone (127 to 128 and back) at typical, in a run of its own. In the fault copy before the change that run completed in 76 s and gave 203.7 LSB against the step (limit 0.5), and without the fault 0.049 LSB (signoff sim glitch_mid, typical, c06f5d1's tree). The whole glitch bench is not run on the fault copy.

The wake-up at slow_hot stopped as BGOOD regenerated
   The whole run of 7095e5d (.ci/run on a clean clone) met every row but one: the wake-up at slow_hot stopped with a time step too small at 2.213 us, 213 ns after the release of PD, on pd, the first node of that deck not tied to a source. The solver had been taking its largest steps of 5 ns; in the last of them the bias-good comparator's H rose from 1.24 to 1.28 V and GB fell from 2.51 to 2.30 V, while the bias and the buffer started. GB feeds back onto H through MN11 for the comparator's hysteresis, so H and GB regenerate together, and both carried 5 fF wire estimates (H 5 fF, GB 5 fF, HX 2 fF). The same deck passed at 1d77253, before the one-shot's changes, which moved every time step of the run; the one-shot fires at the release of PD.
   H now carries 19 fF, a MIM capacitor that includes its wire, like TRIP in the one-shot. A copy of the stopped deck with it ran to its end (signoff's run folder of 7095e5d, slow_hot, with cells.spice edited), and the whole run of 36c67ce completed every run. The comparator's trip levels are set at DC and do not move, but H is driven by currents of about 1 uA, so the capacitor slows BGOOD's fall on a fast fall of AVDD: on the 1 us fall of supplies_modes at slow_cold READY now falls 504 ns into the fall, at 2.09 V, against 418 ns and 2.25 V before, and VOUT is 6.22 LSB below code 200 when it does, against 4.80 LSB (modes_ready_error, whole runs of 36c67ce and 7095e5d). At the wake-up BGOOD now comes 0.18 to 0.33 us after the release of PD, against 0.10 to 0.18 us, so at slow_cold and slow_hot SWEN and READY land one clock cycle later and the wake-up takes 3.04 and 3.34 us there, against 2.79 and 3.09 us (wake, limit 10 us). The falling row was already open; its price is written into its pending reason. GB, driven by the minimum logic gates at tens of uA, would take the same capacitor with about 1 ns of delay, and is the next trial, which needs a whole run of its own.

Glitch bench over its time budget
   The glitch bench took 17 to 21 CPU-minutes a corner (typical, slow_cold, slow_hot, fast_hot) in the whole run at 1d77253, against the 2.5 planned. Each code change costs about 200 time points within 20 ns of its edge, where the shifters' latches, the detector and the decoder switch in steps of 10 to 20 ps. A run of the mid-scale deck (glitch_mid, typical, with rusage) has 11,069 circuit equations, most of them the internal nodes of the kit's MOSFET subcircuits, takes 5.1 Newton iterations a time point with a quarter of the time points rejected, and spends 72 % of its time loading the devices and 20 % factoring. The 30 measured steps need 14 jumps between boundaries, so the 44 code changes and the wake-up make about 14,000 points whatever the spacing.
   In a shortened run, trtol=20 saved a third of the points and reltol=3e-4 stopped at the release from power-down, so the bench keeps the project's options. It now runs in three parts of five boundaries, each 14.8 us long with its own wake-up, so that no run is long: 4.7 minutes a part at typical, 13.8 CPU-minutes for the three against 12.2 for the whole bench in one run on the same machine, with the same worst figure (0.049 LSB) (signoff sim glitch, typical, c06f5d1's tree).
   At every corner the bench would still cost about 60 CPU-minutes of CI's 160. Over the four corners the worst step was 0.063 LSB at fast_hot, against 0.042 to 0.049 LSB elsewhere (signoff sim glitch, c06f5d1's tree), so CI runs it at fast_hot, and make glitch runs it at every corner and writes doc/glitch.rst, as make modes does for the supplies benches.

Benches
-------

Clocked benches ran their transient twice
   The function and DVDD-absent decks kept .meas lines outside the control block, so ngspice's batch mode ran the whole transient again after the control block. The function bench took 9.3 minutes at typical.
   The measures moved into the control block and the analysis runs once.

Mid-code points took 37 s each
   With the default sparse solver one mid-code operating point took 51 s at slow_cold.
   KLU solves the same point to the same figure in 6 s, and the 30 samples of a corner in about 3 CPU-minutes.

Clocked runs stopped with a longer time step
   With a largest step of 20 or 50 ns the clocked benches stopped with a time step too small at clock edges and just after the power-down edges (wake at typical sample 1 and at fast and cold, supplies_modes at typical and slow_cold). Driving the DVDD-level pins from kit buffers (sg13g2_buf_2) in place of the 1.2 kohm rppd let some of those runs complete at 20 ns, but then three of ten wake runs and the function run at fast_hot stopped even at 5 ns, each on the inner node of the PD pin's buffer; with sg13g2_buf_1, the rppd or an ideal source on that pin the same run completed.
   The pins keep their rppd drivers, and the clocked benches keep a largest step of 5 ns, with which the first landing's runs completed.

Runs stopped during supply ramps at -40 C, and on the extracted core
   With the extracted core in every macro bench, the whole sign-off run lost 12 of 37 rows to stopped runs. wake at slow_cold (all six runs) and power at 125 C stopped while DVDD ramped from 0 V ahead of AVDD (on pd, clk or vrefh, near DVDD = 0.4 V), function at slow_hot and supplies_modes at slow_cold stopped 26 to 60 ns after a power-down edge, and the settle operating point, active from the start, failed at typical.
   The macro benches now start from the operating point in power-down with both supplies up, which is also the state that a long power-down approaches, and the DVDD-first case starts from the operating point with DVDD alone before AVDD ramps. The settle operating point at -40 C then still failed with a singular matrix and NaN everywhere, because the bias resistor chain behind its cut switches and VOUT at the first Newton step have no DC path, so every node now carries 1 Tohm to ground (ngspice rshunt), which adds at most 3.6 pA a node to the currents.

Runs stopped where the sequencer's flops switched
   After that, runs still stopped within a few ns of a flop event: the reset of the sequencer released as BGOOD rose (wake, slow_cold, 2.15 us), asserted as BGOOD fell in the AVDD dip (supplies_modes, slow_cold, 10.41 us), and at clock edges (power, typical, 2.5 us, and wake, fast_hot, 3.5 us). The node that ngspice named (pd, clk, refh_pin) is only the first of many that failed to converge, and 100 fF on the pins or 5 fF on the BGOOD comparator's nodes moved the stops without ending them.
   The kit's standard-cell netlists and the leaf schematics have no wiring capacitance on their internal nodes, so the stack and latch nodes in the flops carry junction charge alone. Every node now gets 0.5 fF of wiring (ngspice cshunt). With it the stopped cases complete, including the old DVDD ramp from 0 V at slow_cold, and the whole run met every row, but the wake runs take 1.65 times as long (307 s against 185 s at typical). The pins keep 100 fF of route and the comparator nodes their estimates.
   The trapezoidal rule without cshunt also completed each stopped case when run alone, and ran a wake-up in 148 s, but a whole run with it stopped at clock edges in three power runs (4.25 us) and in the wake-up at slow_hot (2.16 us), so the gear method with cshunt stays.

Runs stopped where BGOOD moved
   supplies_modes at typical stopped with a time step of 6e-21 s at 5.19 us, 94 ns after the 300 ns power-down pulse, on vrefh, as the bias restarted. Two of the review's runs stopped at slow_cold on the PD pin: codes changing every 500 ns in the count (at a clock edge 2.25 us after the release of PD) and a 300 ns power-down pulse while active (0.1 us after it). All three completed without KLU, but without KLU supplies_modes stopped at slow_cold instead, at 10.41 us on vrefh, where BGOOD falls in the AVDD dip and where an earlier run had stopped (see the entry on the sequencer's flops above). A trial of a slow AVDD fall stopped with either solver at the instant BGOOD was due to fall.
   The node that ngspice names is only the first unconverged node in its list, and vrefh is the first node of supplies_modes that is not tied to a source, so these time points failed as a whole rather than at one device. ngspice chooses its pivot order once, at the first time point, and keeps it for the whole transient, so which solver fails at a hard point is a matter of that order, and taking rshunt out (1 pS on each diagonal) was enough for the typical run to pass 5.19 us with KLU. The hard points were where BGOOD moved. BGOOD_N came straight from pulvid_dshift, an hv inverter on DVDD whose slow edge went into the NOR that resets all eight flops, so every flop's latch passed slowly through its switching point at once.
   Two sg13g2_inv_1 now square up BGOOD_N between the level-down shifter and the sequencer. With them supplies_modes completed at typical with KLU (rshunt kept) and at slow_cold without KLU, with every row but the READY row (see the next entry) met, and make modes completed supplies_modes and the 1 us fall at every corner, and the code steps and the power-down pulse at slow_cold, all with KLU. The benches keep KLU, so the change costs no CPU time. Without KLU the runs took 1.7 to 1.8 times as long on the same loaded machine (413 s against 237 s to 5.3 and 5.19 us of supplies_modes at typical, 28.4 against 16.1 minutes for supplies_modes at slow_cold), and 13.2 minutes for a wake-up at typical, where CI's runs with KLU take 4.5 minutes. Dropping KLU from the clocked benches would add at least 70 CPU-minutes to CI.

READY stays high through a fall of AVDD (open)
   With AVDD falling from 3.0 to 1.2 V in 1 us while active, READY stayed high for 0.42 us into the fall while VOUT went 4.98 LSB below code 200 (modes_fall, slow_cold), and the READY check of supplies_modes had left that window out. On a fall of 0.1 V/us READY fell only at 2.44 V, with VOUT 0.83 LSB low (modes_fall, slow_cold, avdd_fall=0.1).
   Two errors add up. VOUT lags a falling supply by about 2.4 LSB for each V/us (modes_fall at 0.1 V/us, slow_cold and slow_hot), and its static error at code 200 grows as AVDD falls, from 0.19 LSB at 3.0 V to 0.35 LSB at 2.6 V and 0.55 LSB at 2.45 V (ready_dc, slow_cold, ideal references; the bench's 54 ohm references add about 0.05 LSB). The bias-good comparator has 0.16 V of hysteresis, so BGOOD falls at 2.49, 2.61, 2.50 and 2.58 V (ready_dc at slow_cold, slow_hot, typical and fast_hot), where the static error alone is 0.41 to 0.48 LSB. No rate of fall keeps READY valid at slow_cold or slow_hot, and at typical and fast_hot only falls below about 0.01 V/us would. A READY that falls ahead of VOUT on the 1 us fall would need a detector of the supply's slope that trips within about 30 ns, and a regulator's ripple would trip it as well.
   A trial with the hysteresis cut to about 20 mV (MN10 1.3 um wide, MN12 60 um long in pulvid_bias) moved the falling trip to 2.59, 2.79, 2.63 and 2.77 V, with 0.33 to 0.38 LSB of static error there (ready_dc), and kept the bias rows (startup 0.15 us, headroom_trip 2.81 V, headroom_margin 0.12 V, at the four corners). That would leave READY valid up to about 0.02 V/us. A supplies_modes run with that fall, at 0.02 V/us from 9 us to 2.5 V with the clock stopped while READY was high, then stopped at slow_cold, with KLU and without it, at 30.4 us (on pd and on the SWEN shifter's INB), when AVDD had just reached the new trip and before READY fell. With little hysteresis left the comparator hardly regenerates, so BGOOD crosses slowly. That trial ran before BGOOD_N was squared up (previous entry) and was not repeated, and the hysteresis was not changed, since pulvid_bias is being changed for its power-down clamps. modes_ready_error stands in the pending list until the smaller hysteresis is taken up and shown with a slow fall at every corner. supplies_modes keeps its 1 us fall, and the READY check covers the whole run.
   Run again by make modes on the circuit of 36c67ce (with the NMOS cut switches, the hold and the 19 fF on H), ready_dc gives the same falling trips, 2.49 to 2.61 V, but a static error there of 0.25 to 0.28 LSB with ideal references, and the 1 us fall leaves 4.89 to 6.22 LSB while READY is high (doc/modes.rst). With the smaller static error a fall slower than about 0.1 V/us might keep READY valid even with the present hysteresis; that has not been run, and the row stays open.

Power-down current read 9 nA high through the node shunts
   The power-down sweep (make pdtemp) gave 10.7 nA at typical and -40 C, where the circuit itself leaks almost nothing. With the node shunts raised from 1 Tohm to 10 Tohm the same point gave 1.1 nA, and at fast_hot and 125 C 48.9 nA fell to 39.7 nA. At 3.6 pA a node, the 1 Tohm on each of some 2,600 nodes adds about 9.4 nA at 3.6 V.
   The shunts are gone (next entry). pd_current is now 35.8 nA at fast_hot and 14.1 nA at typical, both at 3.6 V and 125 C (power).

Operating point without node shunts
   Without rshunt the settle bench's operating point in power-down failed at slow_cold: dynamic gmin, true gmin and source stepping all failed, and in a copy of the deck the transient operating point then stopped with a time step too small after repeated singular-matrix warnings on the inner node of the bias resistor R1. The same bench at fast and cold completed. The operating point of a copy of the deck converged at slow_cold once only the bias's nodes had 1 Tohm to ground, and a power-down operating point without any shunt took 8 minutes of gmin stepping there.
   In power-down the cut devices MC1 to MC3 and MN1 to MN3 are all off, so S1, S4 and the chain from S2 through R1 to R4 to S3 had only junction leakage, which at -40 C the solver cannot tell from none. The replica chain (T, TM, TR) behind MP7 and the start-up stack node XM behind MP4 floated the same way.
   Minimum NMOS clamps gated by ENB now hold S1, S3 (and with it the chain), S4, T (and TM and TR) and XM at VSS in power-down. They are off while active, and every node that they hold sits behind a device that is off in power-down, so they carry leakage alone. Stack nodes between two off devices in the gates, the shifters' output stacks and the BGOOD NAND (G1, G2) and the buffer's tail node are left as they are, because they settle at their own leakage balance and the operating points converge with them.
   With the clamps and no rshunt, settle at slow_cold gave 0.68 us and at fast and cold 0.42 us, wake at slow_cold 2.79 us, startup at typical 0.053 us and active_current at typical 67.1 uA.

Operating point with the references up and AVDD at 0 V
   supplies_dvdd_absent at slow_cold, which starts with AVDD at 0 V and the references up, failed its operating point without rshunt and fell back to the transient one (93 s a run against 36 s). With both cut switches NMOS, neither conducts while AVDD is at 0 V, so the string has junction leakage alone, and the operating point of a copy of the deck converged once the string nodes alone had 1 Tohm to ground.
   An NMOS from VREFL to the bottom of the string, gated by VREFH, gave the string a path but held it at 0.3 V, where the row switches' PMOS junctions draw 0.11 uA from VREFL into AVDD at fast_hot (supplies_refs, a copy of the deck), so the string is left to float. The bench's references now rise in the first 0.5 us, before AVDD reaches any threshold, so the run starts from every node at 0 V. The rise couples through the gates on VREFH into EN, which has no driver until AVDD is up, and the highest EN of the ramp went from 0.17 V to 0.20 V at slow_cold (limit 0.3 V). Over the four corners with 5 samples the worst figures were EN 0.202 V, SWEN 0.012 V, VOUT 0.18 mV (slow_cold) and 67.0 nA (fast_hot).

Power-down operating point took over 20 minutes at -40 C
   Without rshunt the power_pd operating point (make pdtemp) was still in gmin stepping after 20 minutes at typical and -40 C, with the default solver, and KLU alone failed every stepping method. Shunting the gate stack nodes, the shifters' stacks, the BGOOD NAND or the buffer's tail node alone did not help.
   The deck now uses KLU with 500 Newton iterations before gmin stepping, as the mid-code bench does, and the eight points of make pdtemp take 2 CPU-minutes. Typical at -40 C gives 0.015 nA.

Core bench twelve times slower without node shunts
   With rshunt gone from the core bench, each run of its code sweep took about 16 minutes in a signoff run of the core's configuration, and 253 s against 21 s for 64 codes alone (core, slow_cold). No stepping was reported, but every point took many more Newton iterations with the default solver.
   The bench now uses KLU, which sweeps the 64 codes in 9 s. Its taps differ from those with the shunts by a gain of 0.15 uV a code, the share of the 1 Tohm shunts along the string, and the core's configuration gave SIGNOFF PASS with a worst DNL of 0.022 LSB (slow_hot sample 4) and its spec runs in 44 s.

Node capacitance on the drawn core
   The 0.5 fF that cshunt puts on every node also lands on the drawn core's nodes, which carry their extracted wiring capacitance. The extraction (signoff extract, pulvid_core) gives a string tap 1.9 fF of wiring (up to 39 fF at the row ends with their links), a column line 21.1 fF and TAP 22.6 fF, so cshunt adds 26 % to a tap's wiring, 2.4 % to a column line and 2.2 % to TAP, besides the switches' junctions and, on TAP, the buffer's input pair. A tap is fed through at most about 35 kohm of string, so the extra 0.5 fF is under 20 ps of time constant, and the charge of a row-boundary step grows by about 2 %. cshunt stays until the sequencer is simulated from its extracted layout, because the kit's standard-cell netlists have no inner-node capacitance and runs stopped at flop events without it.

make modes lost its DC bench to a port change
   The run of make modes on this tree failed ready_dc at every corner: its deck still wired pulvid_dac without the PULL port that the pull-down got when the hold came in, so ngspice found too few nodes. Only make modes runs that deck, so CI did not see it.
   The deck now ties PULL low beside SWEN high, and make modes was run again.

DVDD-absent ramp stopped at typical (open)
   The run of make modes on the circuit of 36c67ce stopped supplies_dvdd_absent at typical (nominal devices, AVDD ramped to 3.3 V in 10 us with DVDD at 0 V) with a time step too small at 1.954 us, when AVDD was at 0.64 V, on vrefh, the first node of that deck not tied to a source; the largest step there is 50 ns. The same bench completed at slow_cold, slow_hot and fast_hot in that make modes, and at slow_cold and fast_hot with five mismatch samples each in CI. The solver had been taking steps of 23 to 30 ns through the ramp. Read out from a copy of the deck, the nodes that moved most in the last steps were the inner nodes of the fail-safe shifters' two stacks of 0.3 by 100 um devices (pulvid_lshift_fs, PD and SWEN): PU1 fell to -0.95 V, below VSS, and HOLD3 rose to 1.86 V, above AVDD, while every device of those stacks was still below threshold. Those nodes hang between off devices with only junction leakage, so at 27 C and AVDD below a threshold they are all but floating, the kind of node that the review's T6 asked to give a DC path; in power-down with AVDD up they are held, which is why the earlier clamps did not reach them. A copy of the slow_cold deck of the whole run of 89511ea, sample 1, which ran to its end, shows the same swing at -40 C and larger: PU1 reached -6.4 V and HOLD1 +3.4 V as AVDD passed 0.8 to 1.4 V, and sample 2 of that run stopped there. The mend, a path for the stacks' inner nodes while AVDD ramps (or one device in place of each stack of four), changes the fail-safe cell and needs make failsafe and a whole run again, so it was not made in this stop, and the row stands in signoff/pending under the modes configuration.

Model, logic and flow
---------------------

Sequencer reset missed at time 0 in Icarus
   The logic bench's first run left SWEN and READY at X, because an input given its level in its declaration (logic pd = 1) makes no event at time 0, so the asynchronous reset of pulvid_seq never fired.
   The benches drive every input from an initial block, and the reset test starts them at X and asserts reset at 10 ns. The RTL is unchanged.

Icarus could not pass a string parameter down to the model
   A parameter declared as string in both the code bench and the model stopped elaboration with "Unable to bind variable".
   INL_FILE is untyped in both, and the model bench passes it with -P as a quoted string.

A run that did nothing passed as clean
   vvp prints SORRY for an expression in $monitor, runs nothing and exits 0, and $fscanf returns 0 rather than EOF at the end of a file.
   logic.py fails on any SORRY, error or fatal line and on a missing count line, and the model asks $feof as well to refuse text after the 256 INL numbers.

Sequencer floorplan too small for the power grid
   With a 40 um core, pdn.tcl stopped with PDN-0185, because the platform's TopMetal1 straps need more width.
   The core is 60 um in a 100 um die.

Asynchronous input bound counted the clock's latency
   The 20 ns bound on PD and BGOOD_N, which reach only the flops' asynchronous reset, came out 0.2 ns short of what it should be, because set_max_delay also counted the capture clock's tree latency.
   The bound has -ignore_clock_latency.

VOUT moved during the hold in the model
   With the hold added to the model, the logic bench failed six times, each time VOUT taking one 20 mV model step into the hold. When a code change fell on the instant of a model step, the step could run before the change had set the hold.
   The step now waits with #0, and the logic bench allows the hold in its settling time and checks that VOUT stays put through it.

Logic bench ran out of time without the sequencer's reset
   The unit test that removes the sequencer's reset then stopped at the logic bench's 300 us limit. A code step that never settles waits twice the settling allowance, which the hold raised from 986 to 1,486 ns, past the 1 us step period, so the delay to the next step came out negative.
   That delay is now skipped once the wait has passed 1 us.
