kind = "models"

[[spec]]
name = "model"
figure = "model.max_diff_lsb"
max = 0.3

[[spec]]
name = "flow_hold"
figure = "flow.hold_slack_ns"
min = 0.0
