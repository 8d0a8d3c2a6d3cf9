"""Tests of the datasheet table and the plot readers."""

import json
from pathlib import Path

import numpy as np
import pytest

from hopbridge import datasheet_table as table
from hopbridge import plots

ROOT = Path(__file__).resolve().parent.parent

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

REPORT = {
    "figures": {"spec.trip_accuracy": 4.75, "spec.comparator_common_mode": 10.5},
    "checks": {"spec": {
        "items": [{"name": "trip_accuracy", "status": "pass", "text": "4.75 mA (at most 8) at fast_hot"},
                  {"name": "comparator_common_mode", "status": "pass", "text": "10.5 ns (at most 15)"}],
        "figures": {}, "notes": []}},
}

VALUES = """row,where,value,unit,netlist
trip_accuracy,typical,2.32,mA,schematic
trip_accuracy,slow_cold,1.5,mA,schematic
trip_accuracy,slow_hot,3.1,mA,schematic
trip_accuracy,fast_cold,2.9,mA,schematic
trip_accuracy,fast_hot,4.75,mA,schematic
comparator_common_mode,slow_cold cm_shift=-0.3,10.5,ns,schematic
comparator_common_mode,slow_cold cm_shift=0.3,10.1,ns,schematic
"""

CASES = Path(__file__).resolve().parent / "cases" / "results"
MACRO_ORDER = ("trip_accuracy", "comparator_common_mode", "offset_sigma", "dead_time_min", "no_overlap",
               "idle_current", "model.trip_error_3sigma_ma", "model_thd_n", "model_idle_noise",
               "comparator_delay_drawn")


def write_run(folder, values=VALUES, report=None):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    (folder / "report.json").write_text(report if report is not None else json.dumps(REPORT))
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
    print("feeding a garbled value, a report without a spec check, a missing file and an unknown bench")
    with pytest.raises(table.TableError):
        table.build_table([(config, [write_run(tmp_path / "a", values=VALUES.replace("4.75", "4.7x"))])])
    with pytest.raises(table.TableError):
        table.build_table([(config, [write_run(tmp_path / "b", report=json.dumps({"checks": {}}))])])
    with pytest.raises(OSError):
        table.build_table([(config, [tmp_path / "absent"])])
    config.write_text(CONFIG.replace("model.thd_n_db", "mystery.figure"))
    with pytest.raises(table.TableError):
        table.build_table([(config, [write_run(tmp_path / "c")])])


def test_garbled_or_incomplete_report_fails(tmp_path, config):
    print("a report that is no JSON, a row that ended in error, a row measured without status, a bad figure")
    errored = json.loads(json.dumps(REPORT))
    errored["checks"]["spec"]["items"][0]["status"] = "error"
    unjudged = json.loads(json.dumps(REPORT))
    del unjudged["checks"]["spec"]["items"][1]
    no_worst = json.loads(json.dumps(REPORT))
    del no_worst["figures"]["spec.trip_accuracy"]
    bad_figure = json.loads(json.dumps(REPORT))
    bad_figure["figures"]["spec.trip_accuracy"] = "4.75"
    unmeasured = json.loads(json.dumps(REPORT))
    unmeasured["checks"]["spec"]["notes"] = ["stretch row model_thd_n, not measured: the bench failed"]
    for name, report in (("text", "{not json"), ("errored", json.dumps(errored)), ("unjudged", json.dumps(unjudged)),
                         ("no_worst", json.dumps(no_worst)), ("bad_figure", json.dumps(bad_figure)),
                         ("unmeasured", json.dumps(unmeasured))):
        with pytest.raises(table.TableError):
            table.build_table([(config, [write_run(tmp_path / name, report=report)])])


def readme_files(tmp_path):
    sheet, readme = tmp_path / "sheet.md", tmp_path / "readme.md"
    for path in (sheet, readme):
        path.write_text(f"before\n{table.BEGIN}\nstale table line\n{table.END}\nafter\n")
    return sheet, readme


def test_section_replaced_between_markers_only(tmp_path, config):
    print("writing both tables, then failing on rows that the README needs and on a file without markers")
    sheet, readme = readme_files(tmp_path)
    run = write_run(tmp_path / "run")
    (run / "spec" / "model" / "typical").mkdir(parents=True)
    (run / "spec" / "model" / "typical" / "command.log").write_text("trip_error_3sigma_ma = 7.0\n")
    arguments = ["--run", str(config), str(run), "--name", "a test run", "--datasheet", str(sheet),
                 "--readme", str(readme)]
    assert table.main(arguments) == 1
    assert "stale table line" in sheet.read_text()

    # a configuration that holds every row of the README's table
    rows = [row for name in ("hopbridge.toml", "hb_comparator.toml")
            for row in table.load_rows(ROOT / "signoff" / name)]
    config.write_text("".join(f'[[spec]]\nname = "{row["name"]}"\nfigure = "{row["figure"]}"\n' for row in rows
                              if row["name"] not in ("trip_accuracy", "comparator_common_mode", "model_thd_n"))
                      + CONFIG + '[[bench]]\nname = "model"\ncommand = "true"\n')
    assert table.main(arguments) == 0
    for path in (sheet, readme):
        text = path.read_text()
        assert text.startswith("before\n") and text.endswith("after\n")
        assert "stale table line" not in text and "a test run" in text
    assert "| Trip error, 12 idle cycles | at most 8 mA | 2.32 mA | 4.75 mA | fast_hot |" in readme.read_text()

    # neither file is written while the other has no markers
    sheet, readme = readme_files(tmp_path)
    sheet.write_text("no markers\n")
    assert table.main(arguments) == 1
    assert "stale table line" in readme.read_text()


def summary_of_case():
    entries = table.collect([(CASES / "macro.toml", [CASES / "run"]),
                             (CASES / "comparator.toml", [CASES / "comparator_run"])])
    lines = table.summary_lines(entries, MACRO_ORDER)
    assert lines[0] == "| Figure | Limit | Typical | Worst | Worst corner | Source | Bench | Status |"
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|").split("|")[1:]]
            for line in lines[2:]}


def test_readme_table_of_a_case_run():
    print("the README's table of the run in tests/cases/results")
    lines = summary_of_case()
    assert lines["Trip error, 12 idle cycles"] == [
        "at most 8 mA", "2.32 mA", "4.75 mA", "fast_hot", "schematic, comparator extracted", "bridge", "met"]
    assert lines["Comparator delay, 10 mV step, input common mode VDDH/2 \u00b1 0.3 V"] == [
        "at most 15 ns", "", "10.5 ns", "slow_cold, input common mode VDDH/2 - 0.3 V", "extracted layout", "comp",
        "met"]
    assert lines["Offset sigma, untrimmed"][1:4] == ["0.8415 mV", "0.8415 mV", "typical"]
    assert lines["Dead time, shortest"] == [
        "at least 2.5 ns", "3.274 ns", "2.286 ns", "fast_cold", "schematic, comparator extracted", "bridge", "missed"]
    assert lines["Both switches on"][3:] == ["every corner", "schematic, comparator extracted", "bridge", "met"]
    assert lines["Idle current, both supplies"][1:] == ["", "", "", "schematic, comparator extracted", "bridge",
                                                        "not in this run"]
    assert lines["THD+N, 1 kHz, 0.2 Vrms (stretch)"] == [
        "at most -80 dB", "-81.38 dB", "-79.18 dB", "slow_hot", "model", "model", "missed"]
    assert lines["Idle output noise, 20 Hz to 20 kHz (stretch)"] == [
        "none", "14.17 uVrms", "", "", "model", "model", "measured"]
    assert lines["Comparator delay, drawn comparator alone"] == [
        "at most 15 ns", "9.974 ns", "11.24 ns", "slow_hot", "extracted layout", "comp in comparator.toml", "met"]


def test_readme_figure_without_a_row_is_judged_in_both_orders(tmp_path):
    print("the 3 sigma trip error read from the model bench's logs, worst corner first and last")
    lines = summary_of_case()
    assert lines["Trip error predicted at 3 sigma of offset, three bands"] == [
        "at most 8 mA", "7.004 mA", "10.26 mA", "fast_hot", "model", "model", "missed"]
    for first, second, status in ((9.0, 3.0, "missed"), (3.0, 9.0, "missed"), (7.5, 2.0, "met")):
        run = tmp_path / f"run_{first}_{second}"
        for corner, value in (("typical", first), ("slow_cold", second)):
            (run / "spec" / "model" / corner).mkdir(parents=True)
            (run / "spec" / "model" / corner / "command.log").write_text(f"trip_error_3sigma_ma = {value}\n")
        entries = [{"config": "macro.toml", "folders": [run], "benches": ["model"], "rows": []}]
        cells = table.summary_lines(entries, ("model.trip_error_3sigma_ma",))[2].strip("|").split("|")
        assert [cell.strip() for cell in cells[3:5]] == [f"{max(first, second):.4g} mA",
                                                         "typical" if first > second else "slow_cold"]
        assert cells[-1].strip() == status


def test_readme_figure_missing_twice_or_garbled_fails(tmp_path):
    for name, text in (("missing", "trip_error_ma = 4.5\n"), ("twice", "trip_error_3sigma_ma = 7\n" * 2),
                       ("garbled", "trip_error_3sigma_ma = 7.0x\n")):
        run = tmp_path / name
        (run / "spec" / "model" / "typical").mkdir(parents=True)
        (run / "spec" / "model" / "typical" / "command.log").write_text(text)
        with pytest.raises(table.TableError):
            table.bench_figure(run, "model", "trip_error_3sigma_ma")
    with pytest.raises(table.TableError):
        table.bench_figure(tmp_path / "absent", "model", "trip_error_3sigma_ma")


def test_worst_place_is_found_or_fails():
    assert table.worst_places({"typical": 1.0, "fast_hot": 2.0}, 2.0) == "fast_hot"
    assert table.worst_places({"typical": 2.0, "fast_hot": 1.0}, 2.0) == "typical"
    assert table.worst_places({"typical": 0.0, "fast_hot": 0.0}, 0.0) == "every corner"
    with pytest.raises(table.TableError):
        table.worst_places({"typical": 1.0, "fast_hot": 2.0}, 3.0)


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
