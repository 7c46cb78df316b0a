include = "tests/cases/datasheet.limits.toml"

[[bench]]
name = "tune"
deck = "build/benches/tune.sp"

[[spec]]
name = "enable_settling_1khz"
figure = "settle.settle_1khz_us"
max = 500.0
unit = "us"
stretch = true
