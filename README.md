# pulvid

pulvid is an 8-bit voltage-setpoint DAC hard macro on IHP SG13G2 that sets the reference of a buck regulator.
A string of 256 rppd units between VREFL (0.3 V) and VREFH (1.3 V) is tapped through a 16 by 16 transmission-gate matrix, and a two-stage Miller buffer drives the selected tap onto a 20 pF load.
1 LSB is 3.906 mV, and VOUT = VREFL + code (VREFH - VREFL) / 256.
Its headline figures are an untrimmed mid-code error within 6 mV, guaranteed monotonicity (a resistor string), and a defined wake-up from power-down.

Two techniques set pulvid apart:

- **The output switch is the load-isolation resistor.** The buffer takes its feedback at VFB, ahead of the output transmission gate, so the switch's 1 to 3 kohm isolates the 20 pF load from the loop and adds a left-half-plane zero with it. A class-AB output stage gives both edges far more than its 23 uA quiescent current, and a 3.0 pF Miller capacitor with a 14 uA tail settles a full-scale step in about 0.6 us at typical, the hold after the code change included.
- **The wake-up is gated by the bias itself.** The bias reports BGOOD once its current is up and AVDD has headroom for the input pair at code 255. The sequencer counts eight CLK cycles only after PD is released and BGOOD is high, closes the switch, and raises READY four cycles later, so the switch never closes on an unbiased buffer and READY never rises on a slewing output. PD and SWEN pass through fail-safe level shifters, so a missing DVDD holds the macro in power-down with the switch open.

Beyond the specification, single-code steps are deglitched by the output switch: a change of any code bit, seen after the code level shifters, fires a one-shot that opens the switch for 219 to 332 ns (oneshot row, run of 36c67ce) with the pull-down off, so the 20 pF load holds VOUT while the column lines recharge and VFB settles. A step across a row boundary moves VOUT at most 0.063 LSB against its direction (fast_hot, in CI and in make glitch on the circuit of 36c67ce), where it moved up to 1.9 LSB without the hold. The chip ramps the setpoint by stepping D no faster than one code every 500 ns (the datasheet's "Ramping the setpoint").

The tap matrix switches break before they make: the decoder's predecode gates fall fast and rise 5 to 14 ns late, so the string is never shorted through two selects. In power-down the decoder selects code 0 and only the top cut switch opens, so the string, the column lines and TAP rest at VREFL. The string and matrix are drawn in Magic, and every macro bench simulates the extracted core. The 16 rows of the serpentine are placed in an order that cuts the INL from a linear gradient across the rows (along y) eightfold, from 0.046 LSB for rows in string order to 0.0058 LSB at 1 %/mm. Along a row (x) the serpentine itself folds every row back on the one before, which leaves 0.0019 LSB at 1 %/mm, and the row order does not change that figure (`scripts/gradient_inl.py` on the drawn placement, run by `make test`).

The analog blocks use sg13_hv devices on AVDD (3.0 to 3.6 V). The code, PD and the 4 MHz clock arrive on DVDD (1.08 to 1.32 V).

A real-number SystemVerilog model of the whole macro (`model/pulvid.sv`) serves the chip's simulations; its parameters come from block runs of the extracted core, the bias and the buffer, and it agrees with the transistors within 0.023 LSB at the 16 function codes (the run of 36c67ce under Results). The sequencer is checked in Icarus around the model, and goes through the OpenROAD flow with positive slack at the kit's slow and fast corners. The user guide, with every row and the main curves, is `doc/datasheet.rst`.

## Block diagram

```
 D[7:0] --> lshift x8 --> decode (break-before-make) --ROW/ROWB[15:0], COL/COLB[15:0]--+
                   +--> change detector --> one-shot: hold, opens the switch           |
                                                                                      v
 VREFH --> cut --+-- string, 256 x rppd, 16 rows, y-gradient-cancelling order --+--> cut (held on) --> VREFL
                 |                core: string + TG matrix, drawn               |
                 +------------------------------ TAP ---------------------------+
                                                  |
                                                  v
        bias --IBIAS--> buffer (Miller, class-AB) --VFB--> output switch --> VOUT (20 pF)
         |  ^           feedback taken at VFB                 pull-down to VSS while open
 PD --> inv --> lshift (fail-safe) --EN--> top cut switch, clamps, code 0 in power-down
         +--BGOOD--> dshift --BGOOD_N--+
 PD, CLK ------------------------------+--> seq (DVDD) --SWEN--> lshift (fail-safe)
                                                  +--READY, four cycles after SWEN
```

![The core as drawn](doc/pulvid_core.png)

## Results

The figures below come from the whole sign-off run of both configurations on a clean clone of commit 36c67ce (`.ci/run`, 2026-12-26), copied from the `spec/table.md` of each; pulvid ended SIGNOFF OPEN, with modes_ready_error its only failure and that row in `signoff/pending`, and pulvid_core SIGNOFF PASS. In the macro rows (`signoff/pulvid.toml`) the leaf blocks, the decoder and the sequencer's kit cells are simulated from their schematic netlists, and the string with its tap matrix from the drawn core with its extracted wiring capacitance; signoff labels these rows "on the schematic". The model row compares the real-number model, with its parameters from block runs, against the converter's transistors, the logic rows run the sequencer's RTL and the model in Icarus, and the flow rows time the routed sequencer. The core row (`signoff/pulvid_core.toml`) simulates the extracted core alone. Every figure is the worst over the four corners of the locked limits, with fixed-seed mismatch where a row asks for samples; the DVDD leakage has no limit, and signoff's table shows its typical value (851.03 nA at fast_hot). `doc/datasheet.rst` gives each row with its corner and margin.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| \|DNL\| over all codes, at the core output | at most 0.5 LSB | 0.019756 LSB | slow_hot sample 2 | met on the schematic |
| \|INL\| over all codes, endpoint fit, at VOUT | at most 1 LSB | 0.1016 LSB | fast_hot sample 1 | met on the schematic |
| \|INL\| stretch goal | at most 0.5 LSB | 0.1016 LSB | fast_hot sample 1 | met on the schematic (stretch) |
| output error at code 128, mean and 3 sigma of 30 mismatch runs | at least -6, at most 6 mV | -3.5483 mV | fast_hot, 3sigma of 30 samples | met on the schematic |
| full-scale step into 20 pF, to within 0.5 LSB | at most 2 us | 0.9483 us | slow_hot | met on the schematic |
| wake-up from power-down to within 0.5 LSB at code 200, bias start-up included | at most 10 us | 3.3416 us | slow_hot | met on the schematic |
| wake-up stretch goal | at most 5 us | 3.3416 us | slow_hot | met on the schematic (stretch) |
| power-down current, AVDD plus both reference pins, at 3.6 V and 125 C | at most 200 nA | 39.656 nA | fast_hot temp=125 vdd=3.6 | met on the schematic |
| DVDD leakage in power-down at 3.6 V and 125 C, reported | no limit | 156.49 nA | typical temp=125 vdd=3.6 | measured on the schematic (stretch) |
| active current, AVDD plus both reference pins | at most 100 uA | 67.226 uA | typical | met on the schematic |
| whole macro with its sequencer, settled error at 16 codes, typical | at most 1 LSB | 0.23704 LSB | typical | met on the schematic |
| whole macro with its sequencer, settled error at 16 codes | at most 1.5 LSB | 0.33228 LSB | slow_hot | met on the schematic |
| buffer loop phase margin, output switch closed at 20 pF and open | at least 50 deg | 68.159 deg | slow_cold | met on the schematic |
| bias start-up after a slow supply ramp and after power-down | at most 5 us | 0.09525 us | slow_hot | met on the schematic |
| real-number model against the transistors, settled output at 16 codes | at most 0.3 LSB | 0.0223 LSB | fast_hot | met on the schematic |
| sequencer self-checking bench around the model, failures | at most 0 | 0 | typical | met |
| reset test in Icarus, unknown outputs | at most 0 | 0 | typical | met |
| sequencer setup slack, worst of slow and fast with 5% derate | at least 0 ns | 18.931 ns | typical | met |
| sequencer hold slack, worst of slow and fast with 5% derate | at least 0 ns | 0.1232 ns | typical | met |
| sequencer routing violations | at most 0 | 0 | typical | met |
| 300 ns power-down pulse in the count: the switch closes a full count after it, the synchroniser's two cycles and eight more, less one clock phase | at least 2.25 us | 2.6513 us | slow_cold | met on the schematic |
| AVDD at 1.2 V for 5 us while active: READY low | at most 0.3 V | 9.2428e-05 V | slow_cold | met on the schematic |
| AVDD at 1.2 V for 5 us while active: the output switch open | at most 0.3 V | 9.1913e-05 V | slow_cold | met on the schematic |
| AVDD at 1.2 V for 5 us while active: VOUT held at VSS | at most 10 mV | 0.00053943 mV | slow_cold | met on the schematic |
| DVDD first, power-down pulse and AVDD dip, falling 1.8 V in 1 us: VOUT within 0.5 LSB whenever READY is high | at most 0.5 LSB | 6.2208 LSB | slow_cold | missed on the schematic |
| \|DNL\| over all codes from the converter's code inputs through the decoder, its join to the core and the switches, nominal devices | at most 0.5 LSB | 1.9816e-06 LSB | typical | met on the schematic |
| \|INL\| over all codes at VOUT from the converter's code inputs, endpoint fit, nominal devices | at most 1 LSB | 0.0058211 LSB | typical | met on the schematic |
| rejection of AVDD ripple at VOUT, 10 kHz, code 128, reported | no limit | 63.318 dB | typical | measured on the schematic (stretch) |
| rejection of AVDD ripple at VOUT, 100 kHz, code 128, reported | no limit | 43.413 dB | typical | measured on the schematic (stretch) |
| rejection of AVDD ripple at VOUT, 1 MHz, code 128, reported | no limit | 23.338 dB | typical | measured on the schematic (stretch) |
| VOUT against the step's direction, from its level before the step, on single-code steps both ways across each of the 15 row boundaries | at most 0.5 LSB | 0.062887 LSB | fast_hot part=3 | met on the schematic |
| the same across mid-scale alone, 127 to 128 and back, where all eight bits change, in a short run of its own | at most 0.5 LSB | 0.049102 LSB | typical | met on the schematic |
| output switch held open from a code edge, through the bit's shifter, the detector and the one-shot | at least 150, at most 400 ns | 331.89 ns | slow_hot | met on the schematic |
| the same from a second code edge 100 ns into a hold, which restarts it | at least 150, at most 400 ns | 332.69 ns | slow_hot | met on the schematic |
| largest glitch impulse of the same steps, the area of VOUT's excursion against the step, reported | no limit | 0.032241 nV s | fast_hot part=1 | measured on the schematic (stretch) |
| largest VOUT droop over one hold of the same steps, reported | no limit | 0.00038142 LSB | fast_hot part=1 | measured on the schematic (stretch) |
| largest VOUT step as the switch opens for a hold, reported | no limit | 0.037974 LSB | fast_hot part=1 | measured on the schematic (stretch) |
| wake-up from power-down at code 200 with mismatch, slow_cold | at most 10 us | 3.179 us | slow_cold sample 4 | met on the schematic |
| VOUT error at code 200 when READY rises after the wake-up | at least -0.5, at most 0.5 LSB | -0.23654 LSB | slow_hot | met on the schematic |
| VOUT at READY against its own settled value at the end of the run, with mismatch, slow_cold | at least -0.5, at most 0.5 LSB | -0.0027707 LSB | slow_cold sample 4 | met on the schematic |
| VOUT error at code 200 at the end of the wake-up run, with mismatch, slow_cold, reported | no limit | -0.51208 LSB | slow_cold sample 1 | measured on the schematic (stretch) |
| wake-up from the operating point in power-down, fast and cold | at most 10 us | 2.7783 us | fast_hot temp=-40 | met on the schematic |
| full-scale step into 20 pF, to within 0.5 LSB, fast and cold | at most 2 us | 0.48098 us | fast_hot temp=-40 | met on the schematic |
| buffer loop phase margin at inputs of 0.3, 0.8 and 1.3 V, fast and cold | at least 50 deg | 64.61 deg | fast_hot temp=-40 | met on the schematic |
| least time from one select opening to another of its group closing, over code steps, skewed bits and the release from power-down | at least 1 ns | 6.3551 ns | typical | met on the schematic |
| last code pin edge to the new row and column selects at 90 % of AVDD | at most 50 ns | 24.462 ns | slow_hot | met on the schematic |
| codes whose row and column selects are not exactly that code's one-hot pattern, at DC | at most 0 | 0 | typical | met on the schematic |
| AVDD ramped to 3.6 V in 10 us with DVDD at 0 V: power-down stays asserted (EN) | at most 0.3 V | 0.20228 V | slow_cold vdd=3.6 sample 1 | met on the schematic |
| AVDD ramped with DVDD at 0 V: the output switch stays open | at most 0.3 V | 0.024891 V | slow_cold vdd=3.6 sample 4 | met on the schematic |
| AVDD ramped with DVDD at 0 V: VOUT stays near VSS | at most 10 mV | 0.18925 mV | slow_cold vdd=3.6 sample 2 | met on the schematic |
| AVDD ramped with DVDD at 0 V: AVDD and reference current after the ramp | at most 200 nA | 96.299 nA | fast_hot vdd=3.6 sample 2 | met on the schematic |
| references up with AVDD and DVDD at 0 V: VREFH current | at most 1 uA | 0.0013802 uA | fast_hot | met on the schematic |
| references up with AVDD and DVDD at 0 V: VREFL current | at most 1 uA | 0.00024591 uA | fast_hot | met on the schematic |
| AVDD ramped slowly through the bias-good trip at code 255: VOUT within 0.5 LSB of its value at 3.0 V wherever BGOOD, and so READY, can be high | at most 0.5 LSB | 0.097684 LSB | slow_cold | met on the schematic |
| BGOOD rises below the lowest AVDD on a 1 ms ramp | at most 3 V | 2.796 V | slow_hot | met on the schematic |
| BGOOD rises above the AVDD at which a code-255 input stage has its tail current | at least 0 V | 0.097407 V | slow_cold | met on the schematic |
| \|DNL\| over all codes of the extracted core | at most 0.5 LSB | 0.022013 LSB | slow_hot sample 4 | met |

### Simulator options

Every simulation runs with the gear method, reltol 1e-4 and 0.5 fF from every node to ground (ngspice cshunt), set once in `signoff/pulvid.toml`. No node has a shunt resistance (rshunt is not set): the nodes that float in power-down are held by clamps in the circuit, so the power-down figures carry no simulator current. cshunt stays until the sequencer is simulated from its extracted layout, because the kit's standard-cell netlists have no inner-node capacitance and clocked runs stopped at flop events without it. On the drawn core it adds 26 % to a string tap's extracted wiring (1.9 fF), 2.4 % to a column line's (21.1 fF) and 2.2 % to TAP's (22.6 fF), which moves a tap's time constant by under 20 ps and the charge of a row-boundary step by about 2 % (design notes, "Node capacitance on the drawn core").

### Run time

The `.ci/run` above took 31.9 minutes of wall time on 8 cores, against the 30 minutes that the project aims at: the macro's rows 22.9 minutes (about 174 CPU-minutes), its six faults 8.4 minutes (about 31 CPU-minutes), and the build, the unit tests and the core's configuration (which ran beside the macro) the rest. With the faults that is about 205 CPU-minutes, against the 160 aimed at, so a machine with 2 cores would take about 1.7 hours. The table gives each bench's runs in that run, taken from the start and end times of each run folder, each ngspice run on one thread.

| Bench | Runs | CPU-minutes | Longest run, minutes |
|---|---|---|---|
| function | 4 | 33.5 | 8.6 |
| wake | 10 | 31.4 | 3.6 |
| midcode | 120 | 16.4 | 0.2 |
| power | 5 | 15.8 | 3.3 |
| glitch | 3 | 13.2 | 4.5 |
| supplies_modes | 1 | 10.1 | 10.1 |
| linearity | 20 | 9.5 | 0.8 |
| model | 4 | 7.9 | 2.3 |
| decode_gap | 2 | 7.5 | 4.1 |
| settle | 5 | 7.1 | 1.5 |
| startup | 4 | 5.3 | 1.4 |
| supplies_dvdd_absent | 10 | 4.3 | 0.6 |
| linearity_path | 1 | 3.9 | 3.9 |
| decode | 4 | 1.8 | 0.5 |
| bias_headroom | 4 | 1.3 | 0.3 |
| glitch_mid | 1 | 1.2 | 1.2 |
| flow (OpenROAD on 2 threads) | 1 | 0.7 | 0.7 |
| supplies_refs | 4 | 0.7 | 0.2 |
| supplies_ramp | 1 | 0.6 | 0.6 |
| psrr | 4 | 0.4 | 0.1 |
| stability | 5 | 0.4 | 0.1 |
| oneshot | 4 | 0.2 | 0.1 |
| logic (Icarus) | 1 | 0.0 | 0.0 |
| planted fault converter_rows_5_6_swapped (linearity_path) | 1 | 4.1 | 4.1 |
| planted fault decoder_rows_8_9_swapped (function) | 1 | 8.3 | 8.3 |
| planted fault decoder_rows_8_9_swapped_at_dc (decode) | 4 | 3.6 | 1.0 |
| planted fault deglitch_pulldown_on_hold (glitch_mid) | 1 | 1.3 | 1.3 |
| planted fault model_columns_0_1_swapped (model) | 4 | 14.0 | 4.4 |
| planted fault sequencer_count_seven (logic) | 1 | 0.0 | 0.0 |

The clocked benches (function, wake, power, supplies_modes) take steps of at most 5 ns where the logic switches, and the function bench keeps that step through the 13.6 us after its clock stops; every node carries 0.5 fF of wiring (see Simulator options). The glitch bench runs at fast_hot only, in three runs of five row boundaries, and make glitch runs it at every corner. The runs are queued in row order, the locked rows first, so the project's rows with the longest runs (supplies_modes, linearity_path, glitch) come first among the project's own.

## Benches

Each bench is a plain ngspice deck in `benches/` (the model, logic and flow benches are scripts), named in `signoff/pulvid.toml`. The table gives the block or mode that each measures and the rows that judge it; "worst corner" means that CI runs the bench at the corner named in the row's reason, and the make target named beside it runs every corner.

| Bench | Block or mode | Rows |
|---|---|---|
| linearity | the core's switches, string and buffer, selects driven at DC, with mismatch | dnl, inl, inl_stretch |
| linearity_path | the converter from its code inputs through the decoder, its join to the core, the switches and the buffer, all 256 codes at DC | dnl_path, inl_path (typical) |
| midcode | the converter at code 128, 30 mismatch samples a corner | midcode_error |
| settle | the analog section without the sequencer, full-scale steps | settle, settle_fast_cold |
| glitch | the analog section, single-code steps both ways across the 15 row boundaries, in three runs of five | glitch, glitch_impulse, glitch_droop, glitch_injection (worst corner; make glitch) |
| glitch_mid | the analog section, 127 to 128 and back | glitch_midscale (typical) |
| oneshot | one code shifter, the change detector and the one-shot | oneshot_hold, oneshot_restart |
| oneshot_stress | the same through 120 code edges at uneven spacings, typed out by `benches/oneshot_stress.py` | none; every hold must end (outside CI) |
| wake | the whole macro, wake-up from power-down at code 200 | wake, wake_stretch, wake_ready, wake_mismatch, wake_ready_settled, wake_end_error, wake_fast_cold |
| function | the whole macro, settled output at 16 codes | function_typical, function |
| power | the whole macro, power-down and active currents | pd_current, pd_dvdd_leakage, active_current |
| supplies_modes | the whole macro: DVDD first, a power-down pulse in the count, an AVDD dip and a 1 us AVDD fall | pulse_count, dip_ready, dip_switch, dip_vout, modes_ready_error (worst corner; make modes) |
| supplies_dvdd_absent | the whole macro with DVDD at 0 V while AVDD ramps | dvdd_absent_pd, dvdd_absent_switch, dvdd_absent_vout, dvdd_absent_current (worst corner; make modes) |
| supplies_refs | the whole macro with the references up and AVDD and DVDD at 0 V | refs_vrefh_current, refs_vrefl_current |
| supplies_ramp | the converter on a slow AVDD ramp | ramp_ready_error (slow_cold; make modes) |
| bias_headroom | the bias's good signal against the input stage's headroom | headroom_trip, headroom_margin |
| psrr | the converter, AVDD ripple to VOUT at code 128 | psrr_10k, psrr_100k, psrr_1m (reported) |
| stability | the buffer loop, switch closed at 20 pF and open | stability, stability_fast_cold |
| startup | the bias start-up | startup |
| decode | the decoder's 256 patterns at DC | decode_errors |
| decode_gap | the decoder's break-before-make and delay in transient | decode_gap, decode_delay (worst corner; make crossings) |
| model | the real-number model against the converter's transistors | model |
| logic | the sequencer's RTL around the model, in Icarus | logic_bench, logic_reset |
| flow | the sequencer through the OpenROAD flow | flow_setup, flow_hold, flow_violations |
| core (`signoff/pulvid_core.toml`) | the extracted core alone, with mismatch | core |

Outside CI, make modes runs modes_codes and modes_pulse (code steps in the count and a power-down pulse while active), modes_fall (AVDD falls), supplies_clock (CLK stopped after READY through a BGOOD dip) and ready_dc (the bias-good trips against the error at code 200), with rows of their own in `signoff/crossings/modes.toml`; make pdtemp runs power_pd, and make noise runs noise.

## Commands

Build every view from source into `build/` (xschem netlists of the leaf cells, the core netlist and its drawn layout, and the sequencer synthesised onto sg13g2_stdcell):

```
make
```

Simulate the whole macro at typical and print its settled transfer at the 16 function codes (`vout_N_v` and `error_N_lsb` for each code N):

```
signoff sim signoff/pulvid.toml function --corner typical --samples 0
```

Run the tests: the measurement tests, the drawn core's rule and gradient figures, then `signoff run` whole on each configuration in `signoff/`, and the pending list:

```
make test
```

Outside CI, `make crossings` runs each block's shortest bench and the macro's settle, wake and linearity benches at the crossings of the specification's ranges and writes `doc/crossings.rst`, `make modes` runs the supplies benches at every corner and the wake-up at four clock phases and writes `doc/modes.rst`, `make glitch` runs the glitch bench at every corner and writes `doc/glitch.rst`, `make ramp` runs the setpoint ramp of the datasheet at every corner and writes `doc/ramp.rst`, `make midcode300`, `make pdtemp` and `make noise` write the longer sweeps into `doc/sweeps/`, `make plots RUN=build/signoff/pulvid RAMP=build/signoff/crossings/ramp.typical/spec/ramp/typical/ramp.txt` draws the datasheet's plots from a run and a make ramp run, `make flow` takes the sequencer through the OpenROAD flow into `build/flow`, `make picture` draws `doc/pulvid_core.png`, and `make rules GDS=... CELL=...` measures LU.b and the wide-metal spacing of a layout.

## Using the model

`model/pulvid.sv` is a real-number model of the macro for the chip's simulations in Icarus (`iverilog -g2012`). It has the macro's ports, with AVDD, DVDD, VSS, VREFH and VREFL as `real` inputs and VOUT as a `real` output, and contains the sequencer's RTL, so compile it with `rtl/pulvid_seq.sv`:

```
iverilog -g2012 -o chip.vvp chip_tb.sv model/pulvid.sv rtl/pulvid_seq.sv
```

Its defaults are the typical block figures of an earlier run (2afa763), not of this circuit, so at typical as at any other corner set OFFSET_V, BUFFER_GAIN, STRING_GAIN, the slew rates, TAU_NS and BGOOD_DELAY_US from the model table in `doc/datasheet.rst` and HOLD_NS from its hold times, and give INL_FILE a file of the 256 tap deviations in LSB, which the model bench writes as `inl.txt` in each of its run folders. The model holds VOUT at VSS in power-down and while the switch is open, wakes through the same synchroniser and count as the macro, and agreed with the transistors within 0.023 LSB at the 16 function codes in that run.


## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | logic supply |
| VSS | ground | | common ground and substrate |
| VREFH, VREFL | input | 1.3 V, 0.3 V | string ends, each from a source of about 54 ohm with 5 pF at the pin |
| D7 to D0 | input | DVDD | code, straight binary |
| PD | input | DVDD | power-down, high is down |
| CLK | input | DVDD | 4 MHz sequencer clock, needed whenever PD is low and READY is low, free to stop while READY is high |
| VOUT | output | 0.3 to 1.3 V | setpoint, 20 pF load, held at VSS while disconnected |
| READY | output | DVDD | high four clock cycles after VOUT is connected |

The subcircuit is `pulvid AVDD DVDD VSS VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 PD CLK VOUT READY` in `spice/pulvid.spice`.

## Files

| Path | Contents |
|---|---|
| `cells/` | leaf cells in xschem, schematic and symbol: gates, predecode gate, transmission gate, level shifters, bias, buffer |
| `spice/pulvid_core.spice` | string, tap matrix and cut switches, typed out by `spice/gen_pulvid_core.py` |
| `spice/pulvid_decode.spice`, `pulvid_path.spice`, `pulvid_dac.spice`, `pulvid_analog.spice`, `pulvid.spice` | decoder, signal path, converter, analog section and macro, hand-written |
| `layout/` | the core drawn in Magic Tcl (`pulvid_core.tcl`), the extraction-block step and the picture script |
| `rtl/pulvid_seq.sv`, `scripts/synth_seq.*` | wake-up sequencer and its synthesis to kit cells |
| `model/pulvid.sv` | real-number model of the macro |
| `flow/pulvid_seq/`, `scripts/flow*` | the sequencer's OpenROAD flow settings and constraints, the flow script and its slack and violation report |
| `benches/` | ngspice testbenches, the model bench, the Icarus logic bench and reset test, and the scripts that turn their waveforms into figures |
| `scripts/` | crossings and modes runner, layout rule and gradient measurements, the datasheet's table, plots and sweeps |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, their cases, and the planted faults |
| `doc/` | datasheet with its plots and sweep records, design review, design notes, crossings and mode runs, core picture |

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: `signoff run` judges every row at every corner, and the core's DRC, LVS and extraction. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`. |
| ngspice 45 | every simulation, with the IHP SG13G2 models under `PDK_ROOT` |
| xschem | netlists of the leaf cells |
| Magic | the core layout, written from Tcl |
| KLayout, with its Python module in `PYTHON_EXE` | the core picture and the layout rule measurements |
| yosys (with read_slang) | synthesis of the sequencer |
| OpenROAD and OpenROAD-flow-scripts (in `FLOW_HOME`) | the sequencer's place and route and its timing at the slow and fast Liberty corners |
| Icarus Verilog 13 | the model bench's model runs, the logic bench and the reset test |
| Python 3 | the core netlist writer, the bench measurements and their tests |
| Debian's python3-matplotlib | the datasheet's plots |
| GNU make | the build |

`.ci/run` installs the missing Debian packages, checks that the tools above are present, and runs `make test` with an empty HOME.
