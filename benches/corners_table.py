#!/usr/bin/env python3
"""Reference-manual section on the crossed corners, from the spec/values.csv files of signoff sim."""
import argparse
import csv
import dataclasses
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

IREF_UA = 31.75
COLUMNS = ["row", "where", "value", "unit", "netlist"]
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.]+(?:[eE][-+]?\d+)?) *$", re.M)
FAILURE = re.compile(r"^(doAnalyses:.*|Error:.*|run simulation\(s\) aborted)$", re.M)
EXTRACTED = re.compile(r"^\* (\w+), extracted", re.M)
RECORD_KEYS = {"command", "date", "commit", "changed", "moved", "failed", "start", "end"}
FAILED_STATUS = re.compile(r"exit status (\d+)")
BLOCKS = {
    "func": "latches and the whole macro at 250 MS/s",
    "lin": "static transfer of the core",
    "settle": "drivers and switch timing",
    "wake": "bias wake-up from power-down",
    "hdrm": "unit cell headroom and power-down stress",
    "pdcur": "power-down current",
}


class TableError(Exception):
    pass


@dataclasses.dataclass
class Cell:
    value: float | None = None
    met: bool | None = None
    origin: str = "values"
    error: str = ""


# inputs

def read_config(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    rows = data.get("spec", [])
    if not corners or not rows:
        raise TableError(f"{path}: no [[corner]] or no [[spec]] entries")
    return corners, rows


def read_values(path, corners, rows):
    """{(row, corner): [value, ...]} from one values.csv."""
    names = {row["name"] for row in rows}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"{path}: not a csv file ({error})") from None

    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}:1: header is not {','.join(COLUMNS)}")
    found = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields where the header has {len(COLUMNS)}")
        record = dict(zip(COLUMNS, fields))
        corner = record["where"].split()[0] if record["where"].split() else ""
        if record["row"] not in names:
            raise TableError(f"{path}:{number}: row {record['row']!r} is not in the configuration")
        if corner not in corners:
            raise TableError(f"{path}:{number}: corner {corner!r} is not in the configuration")
        try:
            value = float(record["value"])
        except ValueError:
            raise TableError(f"{path}:{number}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value {record['value']!r} is not finite")
        found.setdefault((record["row"], corner), []).append(value)
    return found


def read_record(path):
    record = {"changed": [], "moved": [], "failed": []}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        key, equals, value = line.partition(" = ")
        if not equals or key not in RECORD_KEYS:
            raise TableError(f"{path}:{number}: not a 'key = value' line of the run record")
        if key in ("changed", "moved"):
            record[key].append(value.split()[-1])
        elif key == "failed":
            record[key].append(value.strip())
        else:
            record[key] = value.strip()
    missing = sorted({"command", "date", "commit", "start", "end"} - record.keys())
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)} in the run record")
    try:
        record["wall_s"] = int(record["end"]) - int(record["start"])
    except ValueError:
        raise TableError(f"{path}: start and end must be whole seconds") from None
    return record


def record_of(values_path):
    """The run record that make keeps two levels above a values file (build/crossed/BENCH/record.txt)."""
    return read_record(Path(values_path).parents[1] / "record.txt")


def run_times(values_path):
    """Elapsed ngspice seconds of every run beside a values file, None where a log has no time."""
    times = []
    for log in sorted(Path(values_path).parent.glob("*/*/run.log")):
        found = ELAPSED.findall(log.read_text(errors="replace"))
        times.append(float(found[-1]) if found else None)
    return times


def read_run(folder, figure):
    """A run's own figure, from post.log or else run.log, or the error of a run that failed."""
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    # an aborted control block still prints its starting values, so errors are looked for first
    failures = FAILURE.findall(text)
    if failures or not text:
        failure = next((line for line in failures if line.startswith("doAnalyses")), failures[0] if failures else "")
        return Cell(origin="failed", error=failure.strip() or "no run.log")

    name = figure.split(".", 1)[1]
    printed = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    for source in [folder / "post.log", log]:
        found = printed.findall(source.read_text(errors="replace")) if source.exists() else []
        if found:
            try:
                value = float(found[-1])
            except ValueError:
                break
            if math.isfinite(value):
                return Cell(value, origin="run")
            break
    return Cell(origin="failed", error=f"no line '{name} = number' in the run's output")


def extracted_cells(folders, bench):
    """Cells that the runs of a bench took from an extraction, from the header signoff writes in cells.spice."""
    found = set()
    for folder in folders:
        for cells in (folder / bench).glob("*/cells.spice"):
            found.update(EXTRACTED.findall(cells.read_text(errors="replace")))
    return sorted(found)


# judging

def margin(row, value):
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst(row, values):
    # ties go to the smaller value, so the pick never depends on the order
    return min(values, key=lambda value: (margin(row, value), value))


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def row_corners(row, corners):
    return row.get("corners", list(corners))


def judge(corners, rows, found, folders):
    """{(row, corner): Cell} for every row at each of its corners.

    signoff sim gives a row no figure at all when one of its runs fails, so the
    other runs of such a row are read from their own output.
    """
    result = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        for corner in row_corners(row, corners):
            values = found.get((row["name"], corner))
            if values:
                cell = Cell(worst(row, values))
            else:
                runs = [folder / bench / corner for folder in folders if (folder / bench / corner).is_dir()]
                cell = read_run(runs[0], row["figure"]) if runs else Cell(origin="missing")
            if cell.value is not None:
                cell.met = margin(row, cell.value) >= 0
            result[(row["name"], corner)] = cell
    return result


# text

def number(value):
    return f"{value:.4g}"


def quantity(value, unit):
    return f"{number(value)} {unit}".strip()


def quantity_limit(row):
    return f"{limit_text(row)} {row.get('unit', '')}".strip()


def passives(corner):
    sides = [corner.get(name, "typ") for name in ("res", "cap", "hbt")]
    if len(set(sides)) == 1:
        return "typical" if sides[0] == "typ" else sides[0]
    return ", ".join(f"{name} {side}" for name, side in zip(("res", "cap", "hbt"), sides))


def iref_text(corner):
    scale = corner.get("params", {}).get("iref_scale", 1)
    if scale == 1:
        return f"{IREF_UA:.2f} uA"
    return f"{IREF_UA * scale:.2f} uA ({(scale - 1) * 100:+.0f} %)"


def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}".rstrip())
        text += [f"     - {cell}".rstrip() for cell in line[1:]]
    return text + [""]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 90, break_on_hyphens=False) + [""]


def sentence(text):
    text = text.strip().rstrip(".")
    return text[:1].upper() + text[1:] + "."


def heading(title, mark):
    return [title, mark * len(title), ""]


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def cell_text(cell):
    if cell.origin == "failed":
        return "failed"
    if cell.value is None:
        return "no figure"
    text = number(cell.value)
    if not cell.met:
        return f"**{text}**"
    return f"*{text}*" if cell.origin == "run" else text


def bench_section(rows, extracted):
    benches = {}
    for row in rows:
        benches.setdefault(row["figure"].split(".")[0], []).append(f"``{row['name']}``")
    lines = [[f"``{name}``", BLOCKS.get(name, ""), words(names),
              words(f"``{cell}`` extracted" for cell in extracted[name]) if extracted.get(name) else "schematic"]
             for name, names in benches.items()]
    return (heading("Testbenches", "-")
            + paragraph("Each block is checked with the shortest testbench that covers it. The netlist column",
                        "says whether a cell came from its layout, extracted with capacitance alone, or",
                        "whether every cell was simulated from its schematic.")
            + list_table(["testbench", "covers", "rows", "netlist"], lines))


def corner_section(corners):
    lines = [[f"``{name}``", corner["process"], f"{corner['temp']:g} C", f"{corner['vdd']:g} V",
              f"{corner.get('params', {}).get('vddd', ''):g} V", passives(corner), iref_text(corner)]
             for name, corner in corners.items()]
    return (heading("Corners", "-")
            + paragraph("The passives column gives the kit's resistor, capacitor and HBT corner, and IREF is",
                        "the reference current that the testbench's host mirror delivers.")
            + list_table(["corner", "MOS", "temperature", "VDDA", "VDDD", "passives", "IREF"], lines))


def results_section(corners, rows, result):
    header = ["corner"] + [f"{row['name']} ({row['unit']})" if row.get("unit") else row["name"] for row in rows]
    limits = ["limit"] + [limit_text(row) + (" (target)" if row.get("stretch") else "") for row in rows]
    lines = [limits]
    for name in corners:
        lines.append([f"``{name}``"] + [cell_text(result[(row["name"], name)]) if (row["name"], name) in result
                                        else "" for row in rows])

    text = heading("Results", "-")
    text += paragraph("The table gives each figure at each corner. A bold figure misses its limit (or its",
                      "target, for a design target), and a blank cell was not run at that corner.")
    if any(cell.origin == "run" for cell in result.values()):
        text += paragraph("An italic figure is read from the run's own output (post.log, or run.log where the",
                          "testbench has no post-processing script). signoff sim gives a row no figure at any",
                          "corner once one of its runs has failed, so the runs of that row that did finish are",
                          "read this way.")
    text += list_table(header, lines)

    groups = {}
    for row in rows:
        if "corners" in row:
            left_out = tuple(name for name in corners if name not in row["corners"])
            groups.setdefault((left_out, row.get("reason", "")), []).append(row["name"])
    if groups:
        text += paragraph("These rows are left out at some corners:")
        text += list_table(["rows", "not run at", "reason"],
                           [[words(f"``{name}``" for name in names), words(f"``{name}``" for name in left_out),
                             sentence(reason)] for (left_out, reason), names in groups.items()])
    return text


def summary_section(corners, rows, result):
    lines, misses, targets, failures, missing = [], [], [], {}, []
    for row in rows:
        judged = []
        for corner in row_corners(row, corners):
            cell = result[(row["name"], corner)]
            if cell.value is not None:
                judged.append((corner, cell.value))
            elif cell.origin == "failed":
                failures.setdefault((row["figure"].split(".")[0], corner, cell.error), []).append(row["name"])
            else:
                missing.append((row, corner))
        if not judged:
            lines.append([f"``{row['name']}``", f"``{row['figure']}``", limit_text(row), row.get("unit", ""),
                          "", "", "no figure"])
            continue
        value = worst(row, [value for _, value in judged])
        where = [corner for corner, found in judged if found == value]
        status = ("met" if margin(row, value) >= 0 else "missed") + (" (target)" if row.get("stretch") else "")
        if len(judged) < len(row_corners(row, corners)):
            status += f" at {len(judged)} of {len(row_corners(row, corners))} corners"
        place = words(f"``{corner}``" for corner in where) if len(where) <= 3 else f"{len(where)} corners"
        lines.append([f"``{row['name']}``", f"``{row['figure']}``", limit_text(row), row.get("unit", ""),
                      number(value), place, status])
        for corner, found in judged:
            if margin(row, found) < 0:
                (targets if row.get("stretch") else misses).append((row, corner, found))

    text = heading("Worst cases", "-")
    text += paragraph("The worst figure of each row over the corners at which it has one:")
    text += list_table(["row", "figure", "limit", "unit", "worst", "at", "status"], lines)

    if misses:
        text += paragraph("These figures miss their limits:")
        text += [f"* ``{row['name']}`` reads {quantity(value, row.get('unit', ''))} at ``{corner}``, "
                 f"where the limit is {quantity_limit(row)}." for row, corner, value in misses]
        text.append("")
    else:
        text += paragraph("Every figure that was obtained meets its limit.")
    if targets:
        text += paragraph("A design target gates nothing, and these rows are beyond theirs:")
        by_row = {}
        for row, corner, value in targets:
            by_row.setdefault(row["name"], (row, []))[1].append(value)
        for row, values in by_row.values():
            text.append(f"* ``{row['name']}`` misses its target of {quantity_limit(row)} at {len(values)} of "
                        f"{len(row_corners(row, corners))} corners, with figures from {number(min(values))} to "
                        f"{quantity(max(values), row.get('unit', ''))}.")
        text.append("")
    if failures:
        text += paragraph("These runs failed and gave no figure, so their rows are not judged at that corner:")
        text += list_table(["testbench", "corner", "rows", "ngspice error"],
                           [[f"``{bench}``", f"``{corner}``", words(f"``{name}``" for name in names), f"``{error}``"]
                            for (bench, corner, error), names in failures.items()])
    if missing:
        text += paragraph("These rows have no figure and no run:")
        by_row = {}
        for row, corner in missing:
            by_row.setdefault(row["name"], (row, []))[1].append(corner)
        for row, where in by_row.values():
            place = ("at any of its corners" if len(where) == len(row_corners(row, corners))
                     else "at " + words(f"``{corner}``" for corner in where))
            text.append(f"* ``{row['name']}`` {place}")
        text.append("")
    return text


def run_section(runs):
    lines, notes = [], []
    for record, times in runs:
        known = [time for time in times if time is not None]
        status = ", ".join(FAILED_STATUS.sub(r"\1", reason) for reason in record["failed"]) or "0"
        lines.append([f"``{record['command']}``", record["date"], record["commit"], str(len(times)),
                      f"{sum(known):.0f}", f"{record['wall_s'] / 60:.0f}", status])
        name = f"``{record['command'].split()[3]}``" if len(record["command"].split()) > 3 else "The command"
        if record["changed"]:
            notes.append(f"* {name} started with uncommitted changes in "
                         + words(f"``{path}``" for path in record["changed"]) + ".")
        if record["moved"]:
            notes.append(f"* {name} saw these files change while it ran: "
                         + words(f"``{path}``" for path in record["moved"]) + ".")
        if len(known) < len(times):
            notes.append(f"* {name} had {len(times) - len(known)} runs that printed no elapsed time.")

    text = heading("Runs", "-")
    text += paragraph("Each testbench is run by one signoff sim command, as the ``crossed`` target of the",
                      "Makefile does, and the table gives the command that made each set of figures. The",
                      "ngspice time is the sum of the elapsed time in each run's log, with one thread a run,",
                      "and the wall time is that of the whole command. signoff sim ends with status 1 when a",
                      "run fails or a figure misses its limit.")
    text += list_table(["command", "date", "commit", "runs", "ngspice (s)", "wall (min)", "exit"], lines)
    total = sum(sum(time for time in times if time is not None) for _, times in runs)
    wall = sum(record["wall_s"] for record, _ in runs)
    text += paragraph(f"The {sum(len(times) for _, times in runs)} runs took {total:.0f} s of ngspice time and",
                      f"{wall / 60:.0f} minutes of wall time in all.")
    if notes:
        text += paragraph("Each run used the testbenches and netlists as they stood in the working tree when it",
                          "started, not as committed:")
        text += notes + [""]
    return text


def netlist_words(extracted):
    """What the testbenches simulated, from {bench: extracted cells}."""
    if extracted and all(extracted.values()):
        return ("Every testbench ran on the extracted array, and no run draws mismatch.",)
    if any(extracted.values()):
        return ("Some testbenches ran on the extracted array and some on its schematic, as the",
                "table of testbenches shows, and no run draws mismatch.")
    return ("Every figure comes from schematic simulation, with the array not extracted and no",
            "mismatch.")


def document(corners, rows, result, runs, extracted, notes=""):
    netlists = netlist_words(extracted)
    text = [".. written by benches/corners_table.py (make crossed) from the runs listed at the end;",
            "   the paragraphs after the first come from corners/notes.rst", ""]
    text += heading("Crossed corners", "=")
    text += paragraph("The macro is specified for VDDA from 1.71 to 1.89 V, VDDD from 1.08 to 1.32 V, -40 to",
                      "85 C and IREF within 3 % of 31.75 uA. The locked corners tt, slow_cold and fast_hot",
                      "move the MOS corner, temperature, both supplies and the passives together. The",
                      "crossed corners below combine those ends in ways that the locked corners do not, and CI",
                      "does not run them.", *netlists)
    if notes.strip():
        text += notes.strip().splitlines() + [""]
    text += bench_section(rows, extracted)
    text += corner_section(corners)
    text += results_section(corners, rows, result)
    text += summary_section(corners, rows, result)
    text += run_section(runs)
    return "\n".join(text)


def main(argv):
    parser = argparse.ArgumentParser(description="crossed-corner section from spec/values.csv files")
    parser.add_argument("config")
    parser.add_argument("values", nargs="+", help="BENCH/spec/values.csv, with BENCH/record.txt beside spec/")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--notes", help="findings written by hand, placed after the first paragraph")
    args = parser.parse_args(argv[1:])

    try:
        corners, rows = read_config(args.config)
        found, runs = {}, []
        for path in args.values:
            for key, values in read_values(path, corners, rows).items():
                found.setdefault(key, []).extend(values)
            runs.append((record_of(path), run_times(path)))
        folders = [Path(path).parent for path in args.values]
        extracted = {row["figure"].split(".")[0]: extracted_cells(folders, row["figure"].split(".")[0]) for row in rows}
        try:
            notes = Path(args.notes).read_text() if args.notes else ""
        except OSError as error:
            raise TableError(f"cannot read the notes: {error}") from None
        text = document(corners, rows, judge(corners, rows, found, folders), runs, extracted, notes)
    except TableError as error:
        print(f"corners_table: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
