"""Datasheet results table"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN = "<!-- results table: written by hopbridge/datasheet_table.py, edit the generator, not the table -->"
END = "<!-- end of results table -->"

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
CORNER_TITLES = ("Typical", "Slow, cold", "Slow, hot", "Fast, cold", "Fast, hot")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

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
    "powerdown": "schematic, comparator extracted",
    "hold": "schematic, comparator extracted",
    "supply_vddh_first": "schematic, comparator extracted",
    "supply_vddl_first": "schematic, comparator extracted",
    "supply_vddl_drop": "schematic, comparator extracted",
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
    "supply_wake_vddl_drop": "Drivers enabled, VDDL dropped",
    "sense_gain_audio": "Sense gain at 1 kHz",
    "switch_resistance_high": "High-side on-resistance",
    "switch_resistance_low": "Low-side on-resistance",
    "shifter_flip": "Lowest VDDL at which a shifter flips",
    "monitor_release_margin": "Monitor release above the shifter flip",
    "driver_blanking": "Blanking window, shortest",
    "bridge_start_offset": "Output offset at PD release",
    "switch_stress_low": "Largest drain-source voltage, low side",
    "switch_stress_high": "Largest drain-source voltage, high side",
}

# conditions of rows that set a parameter, as the datasheet gives them
CONDITIONS = {
    "cm_shift=-0.3": "input common mode VDDH/2 - 0.3 V",
    "cm_shift=0.3": "input common mode VDDH/2 + 0.3 V",
}


STATISTIC = re.compile(r"(sigma|mean|3sigma|sigma/mean) of \d+ samples")


class TableError(ValueError):
    pass


def load_rows(config):
    """Spec rows of a configuration and of every file it includes, in order."""
    rows = []
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.extend(load_rows(ROOT / name))
    rows.extend(data.get("spec", []))
    return rows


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


def read_statuses(path):
    """Status of each row in table.md, keyed by the row's about text."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER:
        raise TableError(f"{path}: no results table with the columns {TABLE_HEADER}")
    statuses = {}
    for line in lines[2:]:
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise TableError(f"{path}: garbled line {line!r}")
        statuses[cells[0]] = cells[-1]
    return statuses


def _cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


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


def source_of(row):
    bench = row["figure"].split(".", 1)[0]
    if bench not in SOURCES:
        raise TableError(f"row {row['name']}: no source known for bench {bench}")
    return SOURCES[bench]


def build_table(runs):
    """Markdown lines of every row at every corner, from (config, [run folder, ...]) pairs."""
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNER_TITLES) + " | Source | Status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for config, folders in runs:
        figures, statuses = {}, {}
        for folder in folders:
            spec = Path(folder) / "spec"
            print(f"reading {spec}", flush=True)
            for row, places in read_values(spec / "values.csv").items():
                known = figures.setdefault(row, {})
                twice = set(known) & set(places)
                if twice:
                    raise TableError(f"{row} at {sorted(twice)} appears in two runs")
                known.update(places)
            statuses.update(read_statuses(spec / "table.md"))

        rows = load_rows(config)
        names = {row["name"] for row in rows}
        unknown = set(figures) - names
        if unknown:
            raise TableError(f"rows {sorted(unknown)} are not in {config}")

        # one line for each row and condition
        for row in rows:
            source = source_of(row)
            status = statuses.get(row.get("about", ""), "not in this run")
            by_condition = {}
            for where, value in figures.get(row["name"], {}).items():
                corner, condition = split_where(where)
                by_condition.setdefault(condition, {})[corner] = value
            label = LABELS.get(row["name"], row.get("about", row["name"]))
            for condition in sorted(by_condition) or [""]:
                values = by_condition.get(condition, {})
                cells = [figure_text(values[corner]) if corner in values else "" for corner in CORNERS]
                name = f"{label}, {CONDITIONS.get(condition, condition)}" if condition else label
                lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                             + f" | {source} | {status} |")
    return lines


def write_section(path, run_name, lines):
    text = Path(path).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{path}: needs one pair of results markers")
    before, rest = text.split(BEGIN)
    _, after = rest.split(END)
    intro = (f"The figures below come from {run_name}. A blank cell is a corner at which the row "
             "is not run. The status is the one that the run printed for the row, where \"on the "
             "schematic\" means that at least one block of the bench is simulated from its schematic.")
    section = "\n".join([BEGIN, "", intro, "", *lines, "", END])
    Path(path).write_text(before + section + after)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results table of the datasheet from signoff runs.")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("CONFIG", "FOLDER"),
                        help="a configuration and the folder of one of its runs (build/signoff/NAME)")
    parser.add_argument("--name", required=True,
                        help="the run, as the datasheet names it (such as 'signoff run on a clean clone of 1a2b3c4')")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    args = parser.parse_args(argv)

    # group the folders by configuration
    runs = {}
    for config, folder in args.run:
        runs.setdefault(config, []).append(folder)
    try:
        lines = build_table(list(runs.items()))
        write_section(args.datasheet, args.name, lines)
    except (OSError, TableError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(lines) - 2} result lines into {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
