include = "tests/cases/results/limits.toml"

[[spec]]
name = "read_flip"
figure = "read.flips"
