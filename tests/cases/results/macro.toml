# Made-up configuration of the results-table tests, written for tests/test_datasheet.py
[[bench]]
name = "comp"
deck = "benches/comp.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "bridge"
deck = "benches/bridge.sp"

[[bench]]
name = "model"
command = "python3 -m hopbridge.model_bench"

[[spec]]
name = "trip_accuracy"
figure = "bridge.trip_error_ma"
max = 8
unit = "mA"
about = "Worst trip error"

[[spec]]
name = "comparator_common_mode"
figure = "comp.delay_ns"
max = 15
unit = "ns"
about = "Common mode"
corners = ["slow_cold"]

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 3
unit = "mV"
about = "Offset sigma"
samples = 30
statistic = "sigma"

[[spec]]
name = "dead_time_min"
figure = "bridge.dead_time_min_ns"
min = 2.5
unit = "ns"
about = "Shortest dead time"

[[spec]]
name = "no_overlap"
figure = "bridge.overlap_ns"
max = 0
unit = "ns"
about = "Both switches on"

[[spec]]
name = "idle_current"
figure = "bridge.iq_ma"
max = 2.4
unit = "mA"
about = "Idle current"
corners = ["typical"]

[[spec]]
name = "model_thd_n"
figure = "model.thd_n_db"
max = -80
unit = "dB"
about = "THD+N"
stretch = true

[[spec]]
name = "model_idle_noise"
figure = "model.idle_noise_uvrms"
unit = "uVrms"
about = "Idle noise"
stretch = true
