# made up for tests/test_datasheet.py
[[corner]]
name = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
vdd = 3.135
temp = 125

[[corner]]
name = "ff"
vdd = 3.465
temp = -40

[[spec]]
name = "vco_range"
min = 0
about = "Range row, made up"

[[spec]]
name = "phase_margin"
min = 50
about = "Margin row, made up"

[[spec]]
name = "logic_failures"
max = 0
about = "Logic row, made up"
