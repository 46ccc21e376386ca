include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "delay"
figure = "decide.delay_ns"
max = 100
unit = "ns"
about = "Delay"

[[spec]]
name = "dnl_max"
figure = "dnl.dnl_max_lsb"
max = 1
about = "DNL"
