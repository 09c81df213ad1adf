# A configuration that includes the limits above and adds a row of our own
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "overlap"
figure = "dco.overlap_pct"
min = 20
unit = "%"
