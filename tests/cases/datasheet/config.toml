include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[spec]]
name = "ratio"
figure = "gain.ratio"
min = 0.8
max = 1.2
about = "Half-step ratio"
