# A configuration for tests/test_cli.py: one bench whose deck cannot simulate.
kind = "models"
kit = "sky130"

[models]
no_liberty = "a test configuration with no cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.6
temp = 27

[[bench]]
name = "broken"
deck = "tests/cases/broken.sp"

[[spec]]
name = "broken_figure"
figure = "broken.value_v"
max = 1
unit = "V"
