kind = "analog"

[[spec]]
name = "core_dnl"
figure = "core.dnl_lsb"
max = 0.5
