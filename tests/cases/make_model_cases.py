#!/usr/bin/env python3
"""Model bench test cases"""

import math

from make_cases import LOW, LSB, write


def core_rows():
    # a string 0.5 % short, 0.2 LSB up at both ends, tap 100 a further 0.3 LSB high
    rows = []
    for code in range(256):
        tap = LOW + 0.2 * LSB + 0.995 * code * LSB + (0.3 * LSB if code == 100 else 0)
        rows.append((code, tap))
    return rows


def step_rows(spacing):
    # bias good 0.25 us after the release at 1 us; VOUT slews at 5 V/us up and 2.5 V/us down,
    # then settles with 50 ns
    rows, tau = [], 50e-9
    low, high = 0.3, 1.2961

    def settle(start_level, target, slew, elapsed):
        knee = slew * tau
        ramp = (abs(target - start_level) - knee) / slew
        direction = 1 if target > start_level else -1
        if elapsed <= ramp:
            return start_level + direction * slew * elapsed
        return target - direction * knee * math.exp(-(elapsed - ramp) / tau)

    for step in range(round(16e-6 / spacing) + 1):
        time = step * spacing
        bgood = 3.3 if time >= 1.25e-6 else 0.0
        if time < 6e-6:
            vout = low
        elif time < 11e-6:
            vout = settle(low, high, 5e6, time - 6e-6)
        else:
            vout = settle(settle(low, high, 5e6, 5e-6), low, 2.5e6, time - 11e-6)
        rows.append((time, vout, bgood))
    return rows


def main():
    rows = core_rows()
    write("model_core_known.txt", ["code", "vtap"], rows)
    write("model_core_reversed.txt", ["code", "vtap"], rows[::-1])
    write("model_core_short.txt", ["code", "vtap"], rows[:255])
    write("model_core_repeated.txt", ["code", "vtap"], rows[:255] + [rows[3]])

    # a follower 0.4 mV low with a gain of 1.001
    buffer = [(LOW + index * 0.0625, 1.001 * (LOW + index * 0.0625) - 0.0004) for index in range(17)]
    write("model_buffer_known.txt", ["v(inp)", "v(vout)"], buffer)
    write("model_buffer_inverting.txt", ["v(inp)", "v(vout)"], [(vin, 1.6 - vin) for vin, _ in buffer])

    write("model_step_known.txt", ["time", "v(vout)", "v(bgood)"], step_rows(4e-9))
    coarse = step_rows(40e-9)
    write("model_step_no_bgood.txt", ["time", "v(vout)", "v(bgood)"], [(t, v, 0.0) for t, v, _ in coarse])
    write("model_step_reversed.txt", ["time", "v(vout)", "v(bgood)"], [(t, 1.6 - v, b) for t, v, b in coarse])


if __name__ == "__main__":
    main()
