#!/usr/bin/env python3
"""Logic bench and model test cases"""

from pathlib import Path

HERE = Path(__file__).parent
CODES = 256


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(lines)} lines")


# tap deviations for the model, in LSB
deviations = [0.0] * CODES
deviations[0] = 0.125
deviations[128] = 0.5
deviations[255] = -0.25
numbers = [f"{value:g}" for value in deviations]
write("inl_known.txt", numbers)
write("inl_short.txt", numbers[:-1])
write("inl_long.txt", numbers + ["0"])
garbled = list(numbers)
garbled[7] = "0.0x1"
write("inl_garbled.txt", garbled)

# bench logs
write("logic_pass.log", ["pass  PD high, 1 ns after start", "failures = 0"])
write("logic_failures.log", ["FAIL  PD released 1.0 ns after a CLK edge: SWEN rose 1 time(s), 9 CLK edges after BGOOD",
                             "pass  300 ns PD pulse in the count", "failures = 3",
                             "benches/logic_tb.sv:390: $finish called at 103010000 (1ps)"])
write("logic_no_count.log", ["pass  PD high, 1 ns after start"])
write("logic_garbled.log", ["failures = three"])
write("logic_negative.log", ["failures = -1"])
write("logic_twice.log", ["failures = 0", "failures = 2"])
write("logic_reset.log", ["pass  model, PD high: VOUT: 0 of 599 samples unknown", "unknown_outputs = 5"])
