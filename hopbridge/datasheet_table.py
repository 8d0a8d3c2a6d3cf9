"""Results tables of the datasheet and the README"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
BEGIN = "<!-- results table: written by hopbridge/datasheet_table.py, edit the generator, not the table -->"
END = "<!-- end of results table -->"

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
CORNER_TITLES = ("Typical", "Slow, cold", "Slow, hot", "Fast, cold", "Fast, hot")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# status of a row in report.json, and of a stretch row in its notes
ITEM_STATUSES = {"pass": "met", "fail": "missed"}
STRETCH_NOTE = re.compile(r"stretch row (\w+), (met|missed|measured|not measured)\b")

# logs of a bench run that may hold its printed figures
BENCH_LOGS = ("command.log", "post.log", "run.log")

# netlist behind each bench's figures
# Every bench that instantiates hb_comparator simulates its extracted layout. The offset and
# stability figures come from hb_comparator_core, which has no layout.
SOURCES = {
    "comp": "extracted layout",
    "kickback": "extracted layout",
    "noise": "extracted layout",
    "offset": "schematic (comparator core)",
    "stability": "schematic (comparator core)",
    "bridge": "schematic, comparator extracted",
    "tone": "schematic, comparator extracted",
    "overload": "schematic, comparator extracted",
    "powerdown": "schematic, comparator extracted",
    "hold": "schematic, comparator extracted",
    "supply_vddh_first": "schematic, comparator extracted",
    "supply_vddl_first": "schematic, comparator extracted",
    "supply_vddl_drop": "schematic, comparator extracted",
    "supply_vddh_drop": "schematic, comparator extracted",
    "driver": "schematic",
    "shifter": "schematic",
    "monitor": "schematic",
    "switch": "schematic",
    "sense": "schematic",
    "bias": "schematic",
    "model": "model",
    "seq_bench": "RTL",
    "seq_reset": "RTL",
    "seq_flow": "routed netlist (OpenROAD flow)",
}


# short names of the rows; a row without one keeps its about text
LABELS = {
    "comparator_delay": "Comparator delay, 10 mV step",
    "comparator_common_mode": "Comparator delay, 10 mV step",
    "comparator_delay_drawn": "Comparator delay, drawn comparator alone",
    "kickback": "Kickback at the threshold pin",
    "offset_sigma": "Offset sigma, untrimmed",
    "input_noise": "Input noise, 20 Hz to 20 kHz (.noise estimate)",
    "cm_loop_stability": "Phase margin, common-mode loop",
    "trip_accuracy": "Trip error, 12 idle cycles",
    "sense_to_switch_delay": "Sense to switch delay",
    "dead_time_min": "Dead time, shortest",
    "dead_time_max": "Dead time, longest",
    "no_overlap": "Both switches on",
    "wake_up": "Wake-up",
    "idle_current": "Idle current, both supplies",
    "idle_frequency": "Idle switching frequency",
    "powerdown_current": "Power-down current",
    "trip_accuracy_tone": "Trip error, 20 kHz tone",
    "model_ripple": "Ripple, model against transistors",
    "model_thd_n": "THD+N, 1 kHz, 0.2 Vrms",
    "model_supply_rejection": "Rejection of 217 Hz on VDDH",
    "model_idle_noise": "Idle output noise, 20 Hz to 20 kHz",
    "model_excess_hard": "Hard-edge trip excess, model against transistors",
    "model_excess_soft": "Soft-edge trip excess, model against transistors",
    "model_trip_error": "Trip error predicted over three bands, nominal offset",
    "model_hard_edge_trip_error": "Trip error predicted on hard edges, nominal offset",
    "sequencer_bench": "Sequencer bench, failed checks",
    "sequencer_reset": "Sequencer outputs unknown after reset",
    "sequencer_setup_slack": "Sequencer setup slack",
    "sequencer_hold_slack": "Sequencer hold slack",
    "sequencer_route": "Sequencer routing violations",
    "hold_error": "Hold error in power-down",
    "supply_order_vddh_first": "Order faults, VDDH first",
    "supply_overlap_vddh_first": "Both switches on, VDDH first",
    "supply_order_vddl_first": "Order faults, VDDL first",
    "supply_overlap_vddl_first": "Both switches on, VDDL first",
    "supply_order_vddl_drop": "Order faults, VDDL dropped",
    "supply_overlap_vddl_drop": "Both switches on, VDDL dropped",
    "supply_wake_vddh_first": "Drivers enabled, VDDH first",
    "supply_wake_vddl_first": "Drivers enabled, VDDL first",
    "supply_wake_vddl_drop": "Drivers enabled again, VDDL dropped",
    "supply_order_vddh_drop": "Order faults, VDDH dropped",
    "supply_overlap_vddh_drop": "Both switches on, VDDH dropped",
    "supply_wake_vddh_drop": "Drivers enabled again, VDDH dropped",
    "sense_gain_audio": "Sense gain at 1 kHz",
    "switch_resistance_high": "High-side on-resistance",
    "switch_resistance_low": "Low-side on-resistance",
    "shifter_flip": "Lowest VDDL at which a shifter flips",
    "monitor_release_margin": "Monitor release above the shifter flip",
    "monitor_release_vddl": "Monitor release, VDDL",
    "monitor_release_vddh": "Monitor release, VDDH",
    "monitor_reset_without_vddh": "Sequencer reset without VDDH",
    "driver_blanking": "Blanking window, shortest",
    "bridge_start_offset": "Output offset at PD release",
    "switch_stress_low": "Largest drain-source voltage, low side",
    "switch_stress_high": "Largest drain-source voltage, high side",
    "overload_longest_high": "Longest high-side interval, output beyond the range",
    "overload_longest_low": "Longest low-side interval, output beyond the range",
    "overload_inside_range": "Intervals cut inside the range",
    "overload_return": "Control regained back in range",
    "overload_stress_low": "Largest drain-source voltage in overload, low side",
    "overload_stress_high": "Largest drain-source voltage in overload, high side",
}

# conditions of rows that set a parameter, as the datasheet gives them
CONDITIONS = {
    "cm_shift=-0.3": "input common mode VDDH/2 - 0.3 V",
    "cm_shift=0.3": "input common mode VDDH/2 + 0.3 V",
}


# lines of the README's table, in order: rows by name, and figures that no row holds as BENCH.NAME
SUMMARY = (
    "comparator_delay", "comparator_common_mode", "kickback", "offset_sigma", "input_noise", "cm_loop_stability",
    "trip_accuracy", "sense_to_switch_delay", "dead_time_min", "dead_time_max", "no_overlap", "wake_up",
    "idle_current", "idle_frequency", "switch_stress_low", "switch_stress_high", "trip_accuracy_tone",
    "powerdown_current", "model_ripple", "model_excess_hard", "model_excess_soft", "model_trip_error",
    "model.trip_error_3sigma_ma", "model_thd_n", "model_supply_rejection", "model_idle_noise",
    "sequencer_bench", "sequencer_reset", "sequencer_setup_slack", "sequencer_hold_slack", "sequencer_route",
    "comparator_delay_drawn",
)

# labels of the README's table where a row's lines of the datasheet differ by condition
SUMMARY_LABELS = {
    "comparator_common_mode": "Comparator delay, 10 mV step, input common mode VDDH/2 \u00b1 0.3 V",
}

# The 3 sigma trip error is listed open in signoff/pending and has no row, so the table judges it
# against the bound of the trip row that it extends.
FIGURES = {
    "model.trip_error_3sigma_ma": {"label": "Trip error predicted at 3 sigma of offset, three bands",
                                   "unit": "mA", "max": 8, "bound": "the 8 mA of the trip row"},
}

STATISTIC = re.compile(r"(sigma|mean|3sigma|sigma/mean) of \d+ samples")


class TableError(ValueError):
    pass


def load_config(config):
    """Spec rows and bench names of a configuration and of every file it includes, in order."""
    rows, benches = [], []
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner_rows, inner_benches = load_config(ROOT / name)
        rows.extend(inner_rows)
        benches.extend(inner_benches)
    rows.extend(data.get("spec", []))
    benches.extend(bench["name"] for bench in data.get("bench", []))
    return rows, benches


def load_rows(config):
    """Spec rows of a configuration and of every file it includes, in order."""
    return load_config(config)[0]


def read_values(path):
    """Figures of values.csv as {row: {where: value}}."""
    figures = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise TableError(f"{path}: header {header}, expected {VALUES_HEADER}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise TableError(f"{path}:{number}: {len(fields)} fields")
            row, where, value = fields[:3]
            try:
                number_value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: value {value!r} is not a number") from None
            places = figures.setdefault(row, {})
            if where in places:
                raise TableError(f"{path}:{number}: {row} at {where} given twice")
            places[where] = number_value
    return figures


def read_report(path):
    """Status and judged worst figure of each row in a run's report.json.

    Binding rows are the spec check's items. Stretch rows gate nothing, so their status stands only in
    the check's notes.
    """
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        items, notes, figures = spec["items"], spec["notes"], report["figures"]
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    except (KeyError, TypeError):
        raise TableError(f"{path}: no spec check with items, notes and figures") from None

    # binding rows
    statuses = {}
    for item in items:
        name, status = item.get("name"), item.get("status")
        if status not in ITEM_STATUSES:
            raise TableError(f"{path}: row {name} ended in {status!r}: {item.get('text', '')}")
        statuses[name] = ITEM_STATUSES[status]

    # stretch rows
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if not match:
            continue
        if match.group(2) == "not measured":
            raise TableError(f"{path}: {note}")
        statuses[match.group(1)] = match.group(2)

    # worst figure of each row
    worst = {}
    for key, value in figures.items():
        if not key.startswith("spec."):
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{path}: figure {key} is {value!r}")
        worst[key.removeprefix("spec.")] = float(value)
    return statuses, worst


def bench_figure(folder, bench, name):
    """A figure that no row holds, as {corner: value}, from the logs of each corner's run of a bench."""
    runs = Path(folder) / "spec" / bench
    values = {}
    for corner in CORNERS:
        logs = [runs / corner / log for log in BENCH_LOGS if (runs / corner / log).is_file()]
        if not logs:
            continue
        found = []
        for log in logs:
            found += re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
        if len(found) != 1:
            raise TableError(f"{runs / corner}: {name} printed {len(found)} times, not once")
        try:
            values[corner] = float(found[0])
        except ValueError:
            raise TableError(f"{runs / corner}: {name} = {found[0]!r} is not a number") from None
    if not values:
        raise TableError(f"{runs}: no run of the bench")
    return values


def split_where(where):
    """Corner and the remaining condition of a values.csv place, such as 'slow_cold cm_shift=-0.3'.

    A statistic over mismatch samples ('typical, sigma of 30 samples') is the corner's figure.
    """
    place, _, statistic = where.partition(",")
    corner, _, condition = place.strip().partition(" ")
    if corner not in CORNERS:
        raise TableError(f"unknown corner in {where!r}")
    if statistic and not STATISTIC.fullmatch(statistic.strip()):
        raise TableError(f"unknown statistic in {where!r}")
    return corner, condition.strip()


def place_text(where):
    corner, condition = split_where(where)
    return f"{corner}, {CONDITIONS.get(condition, condition)}" if condition else corner


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{_number(low)} to {_number(high)}"
    elif high is not None:
        text = f"at most {_number(high)}"
    elif low is not None:
        text = f"at least {_number(low)}"
    else:
        text = "none"
    return f"{text} (stretch)" if row.get("stretch") else text


def _number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def figure_text(value):
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def source_of(row):
    bench = row["figure"].split(".", 1)[0]
    if bench not in SOURCES:
        raise TableError(f"row {row['name']}: no source known for bench {bench}")
    return SOURCES[bench]


def collect(runs):
    """Rows of every configuration with the figures, status and worst figure of one run.

    runs holds (config, [run folder, ...]) pairs. Each entry is a dict with the configuration, its
    folders and bench names, and its rows, each with "figures" ({where: value}), "status" and "worst".
    """
    entries = []
    for config, folders in runs:
        figures, statuses, worst = {}, {}, {}
        for folder in folders:
            spec = Path(folder) / "spec"
            print(f"reading {spec / 'values.csv'} and {Path(folder) / 'report.json'}", flush=True)
            for row, places in read_values(spec / "values.csv").items():
                known = figures.setdefault(row, {})
                twice = set(known) & set(places)
                if twice:
                    raise TableError(f"{row} at {sorted(twice)} appears in two runs")
                known.update(places)
            run_statuses, run_worst = read_report(Path(folder) / "report.json")
            statuses.update(run_statuses)
            worst.update(run_worst)

        rows, benches = load_config(config)
        names = {row["name"] for row in rows}
        unknown = set(figures) - names
        if unknown:
            raise TableError(f"rows {sorted(unknown)} are not in {config}")

        # each row measured must have its status and worst figure
        described = []
        for row in rows:
            places = figures.get(row["name"], {})
            status = statuses.get(row["name"])
            if places and (status is None or row["name"] not in worst):
                raise TableError(f"row {row['name']} has figures but no status or worst figure in the report")
            described.append(dict(row, figures=places, status=status or "not in this run",
                                  worst=worst.get(row["name"])))
        entries.append({"config": str(config), "folders": folders, "benches": benches, "rows": described})
    return entries


def build_table(runs):
    """Markdown lines of every row at every corner, from (config, [run folder, ...]) pairs."""
    return datasheet_lines(collect(runs))


def datasheet_lines(entries):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNER_TITLES) + " | Source | Status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for entry in entries:
        for row in entry["rows"]:
            source = source_of(row)

            # one line for each condition
            by_condition = {}
            for where, value in row["figures"].items():
                corner, condition = split_where(where)
                by_condition.setdefault(condition, {})[corner] = value
            label = LABELS.get(row["name"], row.get("about", row["name"]))
            for condition in sorted(by_condition) or [""]:
                values = by_condition.get(condition, {})
                cells = [figure_text(values[corner]) if corner in values else "" for corner in CORNERS]
                name = f"{label}, {CONDITIONS.get(condition, condition)}" if condition else label
                lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                             + f" | {source} | {row['status']} |")
    return lines


def worst_places(figures, worst):
    """Where a row's figures equal its worst figure: 'every corner' or the places by name."""
    places = [where for where, value in figures.items() if math.isclose(value, worst, rel_tol=1e-9, abs_tol=1e-15)]
    if not places:
        raise TableError(f"the worst figure {worst:g} is at no place of the run")
    if len(places) == len(figures) > 1:
        return "every corner"
    return "; ".join(place_text(where) for where in places)


def figure_entry(key, entries):
    """A README line's fields for a figure that no row holds, read from the logs of its bench's runs."""
    bench, _, name = key.partition(".")
    spec = FIGURES[key]
    entry = next((entry for entry in entries if bench in entry["benches"]), None)
    if entry is None:
        raise TableError(f"no configuration runs bench {bench} of {key}")
    values = {}
    for folder in entry["folders"]:
        values.update(bench_figure(folder, bench, name))

    # worst against the bound, and whether the bound holds
    low, high = spec.get("min"), spec.get("max")
    worst = max(values.values()) if high is not None else min(values.values())
    met = (high is None or worst <= high) and (low is None or worst >= low)
    row = {"name": key, "figure": key, "unit": spec["unit"], "min": low, "max": high}
    return dict(row, label=spec["label"], figures=values, worst=worst, status="met" if met else "missed",
                entry=entry)


def summary_lines(entries, order=SUMMARY):
    """Markdown lines of the README's table: one line a row or figure, with its typical and worst figure."""
    lines = ["| Figure | Limit | Typical | Worst | Worst corner | Source | Bench | Status |",
             "|---|---|---|---|---|---|---|---|"]
    found = {row["name"]: dict(row, entry=entry) for entry in entries for row in entry["rows"]}
    for key in order:
        if key in FIGURES:
            row = figure_entry(key, entries)
        elif key in found:
            row = found[key]
        else:
            raise TableError(f"{key} is neither a row of the configurations nor a figure the table knows")
        unit = row.get("unit", "")

        # label and limit
        label = row.get("label") or SUMMARY_LABELS.get(key) or LABELS.get(key, row.get("about", key))
        if row.get("stretch"):
            label += " (stretch)"
        limit = limit_text(dict(row, stretch=False))
        limit = limit if limit == "none" else with_unit(limit, unit)

        # typical and worst
        typical = [value for where, value in row["figures"].items() if split_where(where) == ("typical", "")]
        typical = with_unit(figure_text(typical[0]), unit) if typical else ""
        # A row without a limit has no worst figure, and its report gives the typical one.
        if row["worst"] is None or (row.get("min") is None and row.get("max") is None):
            worst, where = "", ""
        else:
            worst, where = with_unit(figure_text(row["worst"]), unit), worst_places(row["figures"], row["worst"])

        # bench, in its configuration where that is not the first
        bench = row["figure"].split(".", 1)[0]
        if row["entry"] is not entries[0]:
            bench = f"{bench} in {Path(row['entry']['config']).name}"
        lines.append(f"| {label} | {limit} | {typical} | {worst} | {where} | {source_of(row)} | {bench} "
                     f"| {row['status']} |")
    return lines


def section_text(text, path, intro, lines):
    """text with the part between the results markers replaced by intro and lines."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{path}: needs one pair of results markers")
    before, rest = text.split(BEGIN)
    _, after = rest.split(END)
    return before + "\n".join([BEGIN, "", intro, "", *lines, "", END]) + after


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results tables of the datasheet and the README "
                                                 "from signoff runs.")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("CONFIG", "FOLDER"),
                        help="a configuration and the folder of one of its runs (build/signoff/NAME)")
    parser.add_argument("--name", required=True,
                        help="the run, as the tables name it (such as 'signoff run on a clean clone of 1a2b3c4')")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--readme", default=str(README))
    args = parser.parse_args(argv)

    # group the folders by configuration
    runs = {}
    for config, folder in args.run:
        runs.setdefault(config, []).append(folder)

    # build both tables before writing either
    try:
        entries = collect(list(runs.items()))
        datasheet = datasheet_lines(entries)
        summary = summary_lines(entries)
        unjudged = [FIGURES[key] for key in SUMMARY if key in FIGURES]
        datasheet_intro = (f"The figures below come from {args.name}. A blank cell is a corner at which the row "
                           "is not run. The status says whether that run met the row, and a stretch row gates "
                           "nothing.")
        readme_intro = " ".join([f"The figures below come from {args.name}. The worst figure is the one that "
                                 "the run held against the limit, and a stretch row gates nothing."]
                                + [f"{spec['label']} has no row of its own and is judged here against "
                                   f"{spec['bound']}." for spec in unjudged])
        texts = {path: section_text(Path(path).read_text(), path, intro, lines)
                 for path, intro, lines in ((args.datasheet, datasheet_intro, datasheet),
                                            (args.readme, readme_intro, summary))}
    except (OSError, TableError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        Path(path).write_text(text)
    print(f"wrote {len(datasheet) - 2} result lines into {args.datasheet} and {len(summary) - 2} into "
          f"{args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
