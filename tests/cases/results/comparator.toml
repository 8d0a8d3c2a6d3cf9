# Made-up configuration of the results-table tests, written for tests/test_datasheet.py
[[bench]]
name = "comp"
deck = "benches/comp.sp"

[[spec]]
name = "comparator_delay_drawn"
figure = "comp.delay_ns"
max = 15
unit = "ns"
about = "Drawn comparator delay"
