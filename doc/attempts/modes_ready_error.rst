READY during a fall of AVDD (modes_ready_error)
===============================================

The row holds VOUT within 0.5 LSB of code 200 whenever READY is high in supplies_modes, which releases power-down with DVDD first, pulses PD in the count and dips AVDD to 1.2 V with a 1 us fall.
It is unmet and stands in the pending list.
Best figure: 4.98 LSB at slow_cold (supplies_modes, make modes), the error that the 1 us fall leaves before READY falls, 0.42 us into it.
The other rows of supplies_modes are met at every corner.

Attempt 1: the bench's fall at a rate that READY follows
   The READY check's window over the AVDD fall was removed and the fall was slowed.
   On a 0.1 V/us fall READY fell at 2.44 V with VOUT 0.83 LSB low (modes_fall, slow_cold, avdd_fall=0.1).
   A DC sweep of AVDD (ready_dc) put the bias-good comparator's falling trip at 2.49, 2.61, 2.50 and 2.58 V at slow_cold, slow_hot, typical and fast_hot, where the static error at code 200 is already 0.41 to 0.48 LSB, because the comparator has 0.16 V of hysteresis.
   No rate of fall meets the row at slow_cold or slow_hot, so no rate could be stated.

Attempt 2: a READY that falls ahead of VOUT
   Worked through by hand from the runs above: VOUT lags a falling AVDD by about 2.4 LSB for each V/us, so on the 1 us fall a detector would have to drop READY within about 30 ns of the fall's start.
   A detector of the supply's slope that fast also trips on a regulator's ripple, so it was not drawn.

Attempt 3: less hysteresis in the bias-good comparator
   MN10 1.3 um wide and MN12 60 um long in pulvid_bias cut the hysteresis to about 20 mV and moved the falling trip to 2.59, 2.79, 2.63 and 2.77 V, with 0.33 to 0.38 LSB of static error there (ready_dc), while startup, headroom_trip and headroom_margin stayed met at the four corners (0.15 us, 2.81 V, 0.12 V).
   That would leave READY valid for falls up to about 0.02 V/us.
   A supplies_modes run with a 0.02 V/us fall stopped at slow_cold, with KLU and without it, at 30.4 us (on pd and on the SWEN shifter's INB), as AVDD reached the new trip and before READY fell: with so little hysteresis the comparator hardly regenerates and BGOOD crosses slowly.
   That trial ran before BGOOD_N was squared up by two inverters (design notes, runs that stopped where BGOOD moves) and was not repeated, and the hysteresis was left as it was.
