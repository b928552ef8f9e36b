include = "tests/cases/results/limits.toml"
name = "cim"

[[spec]]
name = "read_flip"
figure = "read.flips"
max = 0
