include = "config/mini.limits.toml"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "RTL simulation"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "count"
corners = ["tt"]
reason = "RTL simulation at one corner"
about = "failed checks of the logic bench"

[[spec]]
name = "leak_hot"
figure = "block.leak_ua"
max = 40
unit = "uA"
corners = ["fast"]
at = {temp = 125}
reason = "hot crossing"
