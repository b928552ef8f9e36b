include = "tests/cases/results/absent.limits.toml"
