include = "signoff/macro.limits.toml"

[[spec]]
name = "gap"
figure = "decode_gap.gap_ns"
min = 1
