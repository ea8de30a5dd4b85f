# A bench that fails at the hot corners alone, for the runner's fixture in tests/fixtures/runner
include = "signoff/lna.toml"

[[bench]]
name = "hot_error"
deck = "tests/cases/runner/hot_error.sp"

[[spec]]
name = "hot_supply"
figure = "hot_error.supply_ma"
max = 10
unit = "mA"
