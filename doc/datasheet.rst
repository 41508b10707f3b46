pulvid datasheet
================

pulvid is an 8-bit voltage-setpoint DAC hard macro on IHP SG13G2 that sets the reference of a buck regulator.
A string of 256 rppd units between VREFL and VREFH is tapped through a 16 by 16 transmission-gate matrix, and a two-stage Miller buffer with a class-AB output drives the selected tap onto a 20 pF load.
The output is

   VOUT = VREFL + code (VREFH - VREFL) / 256

so with VREFL = 0.3 V and VREFH = 1.3 V one LSB is 3.906 mV, code 128 gives 0.800 V and code 255 gives 1.2961 V.
The string makes the transfer monotonic by construction, the mid-code error is held within 6 mV without trim, and the macro wakes from power-down in a defined sequence that ends with READY.

Every figure in this document comes from the whole sign-off run of ``.ci/run`` on a clean clone of commit 36c67ce (2026-12-26), in which pulvid ended SIGNOFF OPEN with only its pending row (modes_ready_error) failed and pulvid_core SIGNOFF PASS, unless another run is named beside it.

Connecting the macro
--------------------

Supply the analog blocks from AVDD (3.0 to 3.6 V) and the code, PD and CLK pins from DVDD (1.08 to 1.32 V), with VSS common to both.
AVDD, DVDD and the references may come up and go down in any order.
READY does not watch the references, so bring VREFH and VREFL up before PD falls; with a reference absent READY can be high while VOUT is away from its code.
While DVDD is absent, fail-safe level shifters hold the macro in power-down with the output switch open, so VOUT stays at VSS and AVDD draws no more than the power-down current (the DVDD-absent rows).
While AVDD is absent the references may be up: both cut switches at the ends of the string are NMOS, so no junction at VREFH or VREFL conducts into AVDD, and with AVDD and DVDD at 0 V each reference pin draws at most 1.4 nA (VREFH, fast_hot) and 0.25 nA (VREFL, fast_hot) (the reference-current rows, at most 1 uA, at every corner).
The macro wakes only with AVDD and DVDD within their ranges and PD low; see `Wake-up`_ for READY while AVDD falls.

Drive VREFH and VREFL from low-impedance references.
The benches feed each pin through about 54 ohm with 5 pF at the pin, and every figure below holds for that source.
The string, about 141 kohm, draws about 7 uA between the pins while the macro is active, and in power-down the top cut switch opens, so no current flows from VREFH.
A full-scale step draws a short charge from the reference that the step moves toward (see `Reference disturbance`_).

Connect VOUT to the 20 pF reference input of the regulator.
The buffer takes its feedback ahead of the output switch, whose 1 to 3 kohm isolates the load from the loop, so no external compensation or series resistor is needed.
While the switch is open, VOUT is pulled to VSS.

D[7:0] is straight binary and may change at any time; the decoder breaks the old row and column selects before it makes the new ones.
PD high powers the macro down.
CLK must run at 4 MHz whenever PD is low and READY is low, so READY low with PD low is the macro's clock request. CLK may stop while READY is high, because the sequencer then holds its state. If AVDD dips far enough to drop BGOOD, READY falls and the count starts again, and only CLK edges bring the switch back, so restart CLK when READY falls. READY then returns a full count after BGOOD (the logic bench's case with CLK stopped after READY and a BGOOD dip).
Start the regulator once READY is high.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
     - In power-down
   * - AVDD
     - supply
     - 3.0 to 3.6 V
     - analog supply
     - under 200 nA with both reference pins
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - level shifters and sequencer
     - leakage only (see `Power`_)
   * - VSS
     - ground
     -
     - common ground and substrate
     -
   * - VREFH, VREFL
     - input
     - 1.3 V, 0.3 V
     - ends of the string
     - VREFH cut off, the string rests at VREFL
   * - D7 to D0
     - input
     - DVDD
     - code, straight binary
     - ignored, code 0 selected
   * - PD
     - input
     - DVDD
     - power-down, active high
     -
   * - CLK
     - input
     - DVDD
     - 4 MHz sequencer clock
     - may stop
   * - VOUT
     - output
     - 0.3 to 1.3 V
     - setpoint into 20 pF
     - held at VSS
   * - READY
     - output
     - DVDD
     - VOUT connected and settled
     - low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - AVDD
     - 3.0 to 3.6 V
   * - DVDD
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - VREFL, VREFH
     - 0.3 V and 1.3 V, each from about 54 ohm with 5 pF at the pin
   * - Load on VOUT
     - 20 pF
   * - CLK
     - 4 MHz

The sign-off corners are typical (tt, 3.3 V, 27 C, DVDD 1.2 V), slow_cold (ss with wcs passives, 3.0 V, -40 C, DVDD 1.08 V), slow_hot (the same at 125 C) and fast_hot (ff with bcs passives, 3.6 V, 125 C, DVDD 1.32 V).
The crossings of these ranges (sf and fs, fast and cold, typical with either passive corner) are run outside CI and recorded in doc/crossings.rst.

Wake-up
-------

When PD falls, the bias starts and raises BGOOD once its current is up and AVDD leaves the input stage headroom at code 255.
BGOOD releases the sequencer's reset through a two-stage synchroniser on CLK.
The sequencer then counts eight cycles and closes the output switch (SWEN), and four cycles later raises READY, by which time VOUT has settled on its code.
The table gives the times from the release of PD at code 200, from the wake bench.

.. list-table::
   :header-rows: 1

   * - Event after PD falls
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_hot at -40 C
   * - BGOOD (bias started)
     - 0.225 us
     - 0.264 us
     - 0.328 us
     - 0.191 us
     - 0.179 us
   * - SWEN (switch closed), 2 + 8 CLK cycles after BGOOD
     - 2.501 us
     - 2.751 us
     - 2.751 us
     - 2.501 us
     - 2.501 us
   * - VOUT within 0.5 LSB of code 200 (wake_us)
     - 2.795 us
     - 3.043 us
     - 3.342 us
     - 2.709 us
     - 2.778 us
   * - READY, 4 CLK cycles after SWEN
     - 3.501 us
     - 3.751 us
     - 3.751 us
     - 3.501 us
     - 3.501 us
   * - VOUT error when READY rises
     - -0.16 LSB
     - -0.15 LSB
     - -0.24 LSB
     - -0.21 LSB
     - -0.14 LSB

BGOOD rises 0.18 to 0.33 us after the release; at slow_cold and slow_hot it comes after the CLK edge that the other corners catch, so SWEN and READY land one cycle later there. With other phases of CLK against PD they move by less than one cycle: at slow_cold and four phases 62.5 ns apart, SWEN came 2.564 to 2.751 us and VOUT was within 0.5 LSB 2.856 to 3.044 us after the release (make modes, doc/modes.rst).
The five mismatch samples at slow_cold woke within 3.013 to 3.179 us, with READY errors of -0.007 to -0.624 LSB against the code, which are each sample's static error: against its own settled value VOUT was within 0.003 LSB when READY rose (wake_ready_settled). The READY error against the code is a row at the nominal corners only.

.. image:: plots/wake.png

PD asserted or BGOOD falling (for example when AVDD dips below the bias-good level) opens the switch and drops READY at once, and the next wake-up runs the whole sequence again.
READY is not valid through a fast fall of AVDD.
BGOOD falls only when AVDD is already down to 2.49 to 2.61 V, where the error at code 200 is 0.25 to 0.28 LSB with ideal references (make modes, ready_dc), and VOUT lags a falling AVDD by about 2.4 LSB for each V/us (design notes, from earlier runs).
On a fall of AVDD to 1.2 V in 1 us while READY is high, READY stays high for 0.43 to 0.58 us into the fall while VOUT goes 4.89 to 6.22 LSB below code 200 (make modes, modes_fall: typical 5.10, slow_cold 6.22, slow_hot 4.89, fast_hot 5.10 LSB; doc/modes.rst).
By those two figures only falls slower than about 0.1 V/us would keep VOUT within 0.5 LSB while READY is high, and no such fall has been run on this circuit, so a chip that must know when VOUT leaves its code on a brown-out needs its own supervisor of AVDD; the row that asks for READY to stay valid stands open in signoff/pending (modes_ready_error).
A 300 ns power-down pulse during the count restarts the count, and an AVDD dip to 1.2 V while active holds VOUT at VSS with READY low until AVDD returns; these cases are rows of the table below.

Specification
-------------

The table lists every row of the specification and of the project's own, with the worst value over the corners and mismatch samples that the row names, the corner of that value, the margin to the limit (positive where the limit is met), and the source of the figure.
"Schematic blocks with the extracted core" means that the leaf blocks, the decoder and the sequencer's kit cells are simulated from their schematic netlists and the string with its tap matrix from the drawn core with its extracted wiring capacitance; signoff labels these rows "on the schematic".
The model row compares the real-number model, with parameters from block runs, against the converter's transistors; the logic rows run in Icarus, and the flow rows time the routed sequencer.

.. include:: datasheet_rows.rst

The core configuration judges the drawn string and matrix alone:

.. include:: datasheet_core_rows.rst

Transfer
--------

.. image:: plots/transfer.png

The plot shows the transfer of one mismatch sample at typical, read at VOUT through the matrix and the buffer for every code with the selects driven at DC, with its INL (endpoint fit) and the DNL at the tap.
Over the corners and five samples each, \|INL\| is at most 0.102 LSB and \|DNL\| at most 0.020 LSB (the inl and dnl rows), and the extracted core alone has \|DNL\| of at most 0.022 LSB. From the converter's code inputs through the decoder, its join to the core, the switches and the buffer, with nominal devices at typical, \|DNL\| is 0.000002 LSB and \|INL\| 0.0058 LSB (dnl_path and inl_path), the systematic part alone, since nominal devices have no mismatch.

Mid-code error over 300 mismatch samples, from ``make midcode300`` at typical (doc/sweeps/midcode300.rst): mean -0.330 mV, sigma 0.955 mV, mean minus and plus 3 sigma -3.196 mV and +2.536 mV, worst sample -3.685 mV, and no sample beyond 6 mV.
The buffer's offset (sigma 0.949 mV) dominates; the string tap contributes a sigma of 0.166 mV.

Step response
-------------

.. image:: plots/settle.png

A full-scale step from code 0 to 255 and back settles to within 0.5 LSB in 0.63 us at typical and 0.95 us at worst (slow_hot), the hold included.
While the switch is open VFB slews to the new code behind it, so VOUT starts to move only when the hold ends, and then follows through the switch's 1 to 3 kohm: from 20 to 80 % at VOUT the edges take 5.9 to 6.9 V/us at slow_hot and 9.5 to 15.0 V/us at the other corners (settle bench).
When the switch closes, the load's charge moves VFB against the step before the loop pulls it back, so the fall to code 0 undershoots by 40 to 56 mV (10 to 14 LSB) for a few hundred nanoseconds, against 11 to 19 mV before the hold, and the rise overshoots by 1.2 to 5.5 mV; a regulator that follows its setpoint sees that undershoot on full-scale falls. Single-code steps move VOUT at most 0.063 LSB against their direction (`Code steps and the hold`_).

Reference disturbance
---------------------

The string and the tap matrix recharge when the selected row changes, so each full-scale step draws a short charge from one reference pin, through the source described in `Connecting the macro`_.
The settle bench integrates each pin's current over the step against its level before the step.

.. list-table::
   :header-rows: 1

   * - Step
     - Pin
     - Charge
     - Peak current
   * - code 0 to 255
     - VREFH
     - 0.41 to 0.42 pC
     - 0.21 to 0.38 mA
   * - code 255 to 0
     - VREFL
     - -0.44 to -0.45 pC
     - -0.27 to -0.51 mA

The ranges cover the four corners and fast_hot at -40 C; the largest peaks are fast and cold.
The decoder breaks before it makes, so no step ever connects two taps: the least gap between one select opening and another of its group closing is 6.35 ns (decode_gap row, typical), over full-scale and mid-scale steps, skewed code bits and the release from power-down.

Code steps and the hold
-----------------------

.. image:: plots/glitch.png

A change of any code bit, seen after the code level shifters, opens the output switch for a hold with the pull-down off, so the 20 pF load holds VOUT while the column lines recharge to the new row's taps and VFB settles behind the switch.
The switch opens 2.7 to 5.1 ns after the code edge at the pin, before the new selects close, and stays open 219 ns at fast_hot, 262 ns at typical, 314 ns at slow_cold and 332 ns at slow_hot (oneshot row); a further code change within a hold starts it again.
Over single-code steps both ways across each of the 15 row boundaries, VOUT moves against the step's direction by at most 0.049 LSB at typical, 0.044 LSB at slow_cold and slow_hot and 0.063 LSB at fast_hot (glitch row, make glitch, doc/glitch.rst), where the limit of the project's own row is 0.5 LSB.
Almost all of that is the charge that the switch puts onto VOUT as it opens, up to 0.059 LSB at fast_hot, which is positive and so counts only on falling steps; VOUT droops by at most 0.0004 LSB through a hold, and the largest glitch impulse is 0.057 nV s (slow_hot).
Without the hold the same steps moved VOUT 0.6 to 1.9 LSB against their direction (design notes).
The plot shows VOUT and the switch's NMOS gate through the steps from 127 to 128 and back at typical, from the glitch_mid bench of this datasheet's run.

The hold delays every code change: a full-scale step settles within 0.5 LSB about one hold later than it would without it (settle row), and a regulator that follows its setpoint sees VOUT start to move 0.22 to 0.33 us after the code edge.

Ramping the setpoint
--------------------

.. image:: plots/ramp.png

The macro has no ramp generator: the chip ramps the setpoint by stepping D, one code at a time.
VOUT follows each code only when D rests longer than a hold and a one-code settling, so step D at most once every 500 ns, one code every second cycle of a 4 MHz clock, or 7.8 mV/us; stepped down every 500 ns, VOUT was within 0.18 LSB of each code 10 ns before the next step at every corner (make ramp, doc/ramp.rst).
Stepping one code every cycle of a 4 MHz clock (250 ns, 15.6 mV/us) starts each hold again before it ends at typical, slow_cold and slow_hot, so the switch stays open and the load holds VOUT at its first code until D rests, and VOUT then takes the whole ramp as one step: from 120 to 136 the switch stayed open 4.0 to 4.1 us from the first step and VOUT was within 0.11 LSB of 136 1.24 us after the last. At fast_hot the hold (219 ns) is shorter than the cycle and VOUT follows with a delay.

Supply rejection
----------------

The rejection of ripple on AVDD at VOUT, with the code at 128 and the 20 pF load, from an AC run of the converter (psrr rows, reported, every corner):

.. list-table::
   :header-rows: 1

   * - Frequency
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - 10 kHz
     - 63.3 dB
     - 62.2 dB
     - 61.5 dB
     - 64.0 dB
   * - 100 kHz
     - 43.4 dB
     - 42.5 dB
     - 42.1 dB
     - 44.3 dB
   * - 1 MHz
     - 23.3 dB
     - 22.4 dB
     - 22.4 dB
     - 24.2 dB

The rejection falls about 20 dB a decade with the buffer's loop gain, so ripple from a switching regulator on AVDD at 1 MHz reaches VOUT about 22 dB down; filter AVDD where that matters.

Power
-----

.. image:: plots/pd_current.png

.. list-table::
   :header-rows: 1

   * - Condition
     - AVDD and both references
     - DVDD
   * - active, code 128, typical
     - 67.2 uA
     -
   * - active, 3.6 V and 125 C, fast_hot
     - 95.6 uA
     -
   * - power-down, typical, 3.3 V, 27 C
     - 0.07 nA
     - 4.8 nA
   * - power-down, typical, 3.6 V, 125 C
     - 15.2 nA
     - 156.5 nA
   * - power-down, slow, 3.6 V, 125 C
     - 8.2 nA
     - 24.2 nA
   * - power-down, fast_hot, 3.6 V, 125 C
     - 39.7 nA
     - 851.0 nA

The specification limits the power-down current of AVDD and the references to 200 nA at 3.6 V and 125 C, and reports the DVDD leakage; the DVDD figure is the leakage of the level shifters' DVDD side and the sequencer's kit cells.
No node carries a simulator shunt to ground (rshunt is not set); the nodes that float in power-down are held by clamps in the circuit, so the power-down figures are the circuit's own.
The table comes from the power bench (pd_current and active_current rows, and the same runs' other figures). The plot shows the power-down current against temperature from ``make pdtemp`` (doc/sweeps/pdtemp.rst), at typical and fast_hot, 3.6 V, read from operating points of the macro in power-down, a run that predates the one-shot's latch from HOLDB and the 19 fF on TRIP and on the comparator's H node; the table's figures at 125 C come from this datasheet's run.

Output noise
------------

The output noise is an estimate from an ngspice .noise run of the signal path at code 128 and typical, with the 20 pF load (``make noise``): 105.9 uV rms from 10 Hz to 10 MHz, 108.8 nV/sqrt(Hz) at 1 kHz and 46.1 nV/sqrt(Hz) at 100 kHz.
The buffer contributes 93.3 uV of it, the string and tap matrix 43.4 uV and the bias 24.7 uV.
The kit's rppd resistor was checked to produce thermal noise in ngspice: a lone rppd resistor of 1155.8 ohm gives 4.3767 nV/sqrt(Hz) at 1 kHz against 4.3771 nV/sqrt(Hz) from 4kTR, and none of the 13,246 noise generators of the run is negative.

Real-number model
-----------------

model/pulvid.sv is a real-number SystemVerilog model of the whole macro for the chip's simulations, and contains the sequencer's RTL (rtl/pulvid_seq.sv).
VOUT follows OFFSET_V + BUFFER_GAIN times the tap voltage VREFL + STRING_GAIN code LSB + INL[code] LSB.
It slews at SLEW_RISE_V_PER_US or SLEW_FALL_V_PER_US until the error left is the slew rate times TAU_NS, and then settles exponentially with TAU_NS.
BGOOD rises BGOOD_DELAY_US after PD falls while AVDD is at least AVDD_MIN_V and DVDD at least DVDD_MIN_V, and VOUT is held at VSS in power-down and while the switch is open.
INL_FILE names 256 tap deviations in LSB, one a line; without it the taps lie on the line.

The model bench takes these parameters from block runs at each corner: the extracted core alone for the taps, the bias and buffer for the offset and transfer (a DC sweep) and for the slew rates, time constant and bias start (full-scale steps after a release from power-down).
It then compares the model with the converter's transistors (decoder, extracted core, bias, buffer and switch) settled at the 16 function codes.
The parameters from the block runs are:

.. list-table::
   :header-rows: 1

   * - Parameter, from block runs
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - OFFSET_V, buffer offset
     - -0.316 mV
     - -0.240 mV
     - -0.474 mV
     - -0.616 mV
   * - BUFFER_GAIN
     - 1.000045
     - 1.000023
     - 1.000097
     - 1.000140
   * - STRING_GAIN, end to end
     - 0.999346
     - 0.999397
     - 0.998921
     - 0.999182
   * - largest tap deviation (INL_FILE)
     - 0.093 LSB
     - 0.076 LSB
     - 0.145 LSB
     - 0.137 LSB
   * - SLEW_RISE_V_PER_US
     - 3.72
     - 2.65
     - 2.97
     - 5.28
   * - SLEW_FALL_V_PER_US
     - 3.98
     - 2.90
     - 3.51
     - 5.61
   * - TAU_NS
     - 68.4
     - 54.9
     - 97.2
     - 60.5
   * - BGOOD_DELAY_US
     - 0.210
     - 0.247
     - 0.299
     - 0.176
   * - model against the transistors, worst of the 16 codes
     - 0.0048 LSB
     - 0.0028 LSB
     - 0.0126 LSB
     - 0.0223 LSB

The offset and gains are those of the nominal devices at each corner; the buffer's random offset (0.95 mV sigma at typical) comes on top in a real part.
The tap deviations include the string's offset at both ends, which the cut switches and end contacts add.

The model's defaults in model/pulvid.sv are still the typical column of the run at 2afa763 (STRING_GAIN 0.9988, BGOOD_DELAY_US 0.13, HOLD_NS 258); the NMOS cut switches have since raised the string's end-to-end gain, and the 19 fF on the bias-good comparator's H node has lengthened the bias-good delay, so set those from the column above for this circuit. Its agreement with the transistors is the model row above.

Runs outside CI
---------------

Longer runs are make targets whose results are committed beside this datasheet.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
     - Result
     - Record
   * - ``make crossings``
     - each block's shortest bench and the macro's settle, wake and linearity (every code) at eight crossings of the ranges
     - 116 runs, none failed and no row missed
     - doc/crossings.rst
   * - ``make modes``
     - the supplies benches at the four corners, the 1 us AVDD fall at every corner, code steps in the count, a power-down pulse while active and CLK stopped after READY through a BGOOD dip at slow_cold, the bias-good trips at DC and the wake-up at four CLK phases at slow_cold
     - 27 runs; supplies_dvdd_absent at typical stopped with a time step too small on the AVDD ramp (open in signoff/pending); every other run completed, and every row was met but modes_ready_error (open) at the four corners
     - doc/modes.rst
   * - ``make glitch``
     - the glitch bench at the four corners, in three runs of five row boundaries each
     - 12 runs, none failed; at most 0.063 LSB against the step (fast_hot)
     - doc/glitch.rst
   * - ``make ramp``
     - D stepped every 250 ns and every 500 ns at the four corners
     - 4 runs, none failed; stepped every 500 ns, VOUT within 0.18 LSB of each code; stepped every 250 ns, the switch open through the whole ramp at typical, slow_cold and slow_hot
     - doc/ramp.rst
   * - ``make failsafe``
     - the PD and SWEN shifter on a DC sweep, a 1 ms AVDD ramp and a loss of DVDD, five samples at the four corners and sf and fs hot
     - no run failed and no row missed
     - doc/failsafe.rst
   * - ``make midcode300``
     - the mid-code error at typical over 300 mismatch samples
     - 3 sigma about the mean within -3.196 and +2.536 mV, none beyond 6 mV
     - doc/sweeps/midcode300.rst
   * - ``make pdtemp``
     - power-down current at -40, 27, 85 and 125 C, typical and fast_hot, 3.6 V
     - at most 48.9 nA (fast_hot, 125 C)
     - doc/sweeps/pdtemp.rst
   * - ``make noise``
     - output noise of the signal path at code 128, typical
     - 105.9 uV rms, 10 Hz to 10 MHz
     - doc/sweeps/noise.rst

The glitch, ramp and modes records were made by the circuit of this datasheet's run. The crossings, mid-code and noise records predate the one-shot, the NMOS-only cut switches and the power-down clamps, and the power-down sweep predates the one-shot's latch from HOLDB and the 19 fF on its TRIP node; none of them was made again. The fail-safe record runs the PD and SWEN shifter alone, which none of these changes touched.
