"""Tests of the datasheet table and the plot readers."""

import json

import numpy as np
import pytest

from hopbridge import datasheet_table as table
from hopbridge import plots

CONFIG = """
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
name = "model_thd_n"
figure = "model.thd_n_db"
max = -80
unit = "dB"
about = "THD+N"
stretch = true
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst trip error | at most 8 | 4.75 | mA | fast_hot | 1.5 | 4.75 | met |
| Common mode | at most 15 | 10.5 | ns | slow_cold cm_shift=-0.3 | 10.1 | 10.5 | met |
"""

VALUES = """row,where,value,unit,netlist
trip_accuracy,typical,2.32,mA,schematic
trip_accuracy,slow_cold,1.5,mA,schematic
trip_accuracy,slow_hot,3.1,mA,schematic
trip_accuracy,fast_cold,2.9,mA,schematic
trip_accuracy,fast_hot,4.75,mA,schematic
comparator_common_mode,slow_cold cm_shift=-0.3,10.5,ns,schematic
comparator_common_mode,slow_cold cm_shift=0.3,10.1,ns,schematic
"""


def write_run(folder, values=VALUES, table_text=TABLE):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    (spec / "table.md").write_text(table_text)
    return folder


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    return path


def test_table_puts_each_corner_in_its_column(tmp_path, config):
    print("building the table of a run with five distinct trip errors")
    lines = table.build_table([(config, [write_run(tmp_path / "run")])])
    trip = next(line for line in lines if line.startswith("| Trip error"))
    cells = [cell.strip() for cell in trip.strip("|").split("|")]
    assert cells[1:3] == ["at most 8", "mA"]
    assert cells[3:8] == ["2.32", "1.5", "3.1", "2.9", "4.75"]
    assert cells[8:] == ["schematic, comparator extracted", "met"]


def test_table_gives_each_condition_a_line_and_keeps_unrun_rows(tmp_path, config):
    lines = table.build_table([(config, [write_run(tmp_path / "run")])])
    low = next(line for line in lines if "VDDH/2 - 0.3 V" in line)
    high = next(line for line in lines if "VDDH/2 + 0.3 V" in line)
    assert "| 10.5 |" in low and "| 10.1 |" in high
    assert "extracted layout" in low
    model = next(line for line in lines if line.startswith("| THD+N"))
    assert "(stretch)" in model and "not in this run" in model


def test_garbled_or_missing_inputs_fail(tmp_path, config):
    print("feeding a garbled value, a wrong header, a missing file and an unknown bench")
    with pytest.raises(table.TableError):
        table.build_table([(config, [write_run(tmp_path / "a", values=VALUES.replace("4.75", "4.7x"))])])
    with pytest.raises(table.TableError):
        table.build_table([(config, [write_run(tmp_path / "b", table_text="| Row | Value |\n|---|---|\n")])])
    with pytest.raises(OSError):
        table.build_table([(config, [tmp_path / "absent"])])
    config.write_text(CONFIG.replace("model.thd_n_db", "mystery.figure"))
    with pytest.raises(table.TableError):
        table.build_table([(config, [write_run(tmp_path / "c")])])


def test_section_replaced_between_markers_only(tmp_path, config):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"before\n{table.BEGIN}\nstale table line\n{table.END}\nafter\n")
    assert table.main(["--run", str(config), str(write_run(tmp_path / "run")),
                       "--name", "a test run", "--datasheet", str(sheet)]) == 0
    text = sheet.read_text()
    assert text.startswith("before\n") and text.endswith("after\n")
    assert "stale table line" not in text and "a test run" in text
    sheet.write_text("no markers\n")
    assert table.main(["--run", str(config), str(tmp_path / "run"), "--name", "x",
                       "--datasheet", str(sheet)]) == 1


def test_corner_values_in_corner_order_and_complete(tmp_path):
    run = write_run(tmp_path / "run")
    assert plots.corner_values(run / "spec" / "values.csv", "trip_accuracy") == [2.32, 1.5, 3.1, 2.9, 4.75]
    with pytest.raises(plots.PlotError):
        plots.corner_values(run / "spec" / "values.csv", "comparator_common_mode")


def test_overdrive_runs_read_from_deck_and_log(tmp_path):
    print("reading two overdrive runs written out of order, beside one with the common mode moved")
    for name, shift, overdrive, rise, fall in (("typical_cm_shift_0.0_overdrive_5m", "0.0", "5m", 12e-9, 13e-9),
                                               ("typical_cm_shift_-0.3_overdrive_5m", "-0.3", "5m", 30e-9, 31e-9),
                                               ("typical_overdrive_20m", "0", "20m", 8e-9, 7e-9)):
        folder = tmp_path / "spec" / "comp" / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* deck\n.param cm_shift=0\n.param overdrive=10m\n"
                                       f".param cm_shift={shift}\n.param overdrive={overdrive}\n")
        (folder / "run.log").write_text(f"step_rise_s = {rise:e} targ= 1 trig= 0\n"
                                        f"step_fall_s = {fall:e} targ= 1 trig= 0\n")
    points = plots.overdrive_delays(tmp_path)
    assert points == [pytest.approx((0.005, 12.0, 13.0)), pytest.approx((0.02, 8.0, 7.0))]
    (tmp_path / "spec" / "comp" / "typical_cm_shift_0.0_overdrive_5m" / "run.log").write_text("step_rise_s = 1e-9\n")
    with pytest.raises(plots.PlotError):
        plots.overdrive_delays(tmp_path)


def test_model_inputs_missing_or_garbled_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.model_audio(tmp_path)
    folder = tmp_path / "spec" / "model" / "typical"
    folder.mkdir(parents=True)
    arrays = {f"{kind}_{axis}": np.ones(4) for kind in ("thd", "noise", "psrr")
              for axis in ("frequency_hz", "amplitude_v")}
    del arrays["psrr_amplitude_v"]
    np.savez(folder / "model_audio.npz", **arrays)
    with pytest.raises(plots.PlotError):
        plots.model_audio(tmp_path)

    sweeps = tmp_path / "sweeps.json"
    sweeps.write_text(json.dumps({"corner": "typical", "thd_vs_level": [[0.1, -90], [0.2, -85]],
                                  "thd_vs_frequency": [[1e3, -85]]}))
    with pytest.raises(plots.PlotError):
        plots.sweep_curve(json.loads(sweeps.read_text()), "thd_vs_frequency", sweeps)
    with pytest.raises(plots.PlotError):
        plots.sweep_curve(json.loads(sweeps.read_text()), "rejection_vs_frequency", sweeps)


def test_statistic_place_is_the_corner_figure():
    assert table.split_where("typical, sigma of 30 samples") == ("typical", "")
    assert table.split_where("slow_cold cm_shift=-0.3") == ("slow_cold", "cm_shift=-0.3")
    with pytest.raises(table.TableError):
        table.split_where("typical, median of 30 samples")
    with pytest.raises(table.TableError):
        table.split_where("nokit_corner")
