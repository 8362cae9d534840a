# ------------------------------------------------------------------------------
# results.py
# Result tables of the datasheet from one sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")
EXTRACTED = ", extracted by the project"


class ResultsError(Exception):
    pass


# ---------------------------------------------------------------- inputs
def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    rows, pending = {}, [Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
        if "include" in data:
            pending.append(ROOT / data["include"])
    return rows


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no row, where, value, unit and netlist columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: {line['row']} at {line['where']} has no number") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    if not values:
        raise ResultsError(f"{path} holds no value")
    return values


def netlist_of(folder, bench):
    """Which cells a bench simulated from their extraction, read from the cells of its runs."""
    runs = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not runs:
        raise ResultsError(f"no run of bench {bench} under {folder}")
    extracted = sorted({line[2:-len(EXTRACTED)] for run in runs for line in run.read_text().splitlines()
                        if line.startswith("* ") and line.endswith(EXTRACTED)})
    if not extracted:
        return "schematic"
    return f"extracted {' and '.join(extracted)}, other cells schematic"


def read_verdict(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    try:
        return json.loads(path.read_text())["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ResultsError(f"{path} is not a sign-off report ({error})") from None


def read_status(folder):
    """Status of each row by its words, from the table that signoff writes beside its values."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        if len(fields) != 8:
            raise ResultsError(f"{path}: a row of {len(fields)} fields, 8 are expected: {line}")
        status[fields[0]] = fields[7]
    return status


# ---------------------------------------------------------------- table
def worst(row, values):
    """Worst value against the row's bound: the largest under a max, the least under a min."""
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    return max(values, key=abs)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if row.get("stretch") and "min" not in row and "max" not in row:
        return "reported"
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    text = ", ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def cells(row, entries):
    """Worst value at each corner, and the mismatch samples as least to greatest."""
    by_corner, samples, spread = {}, [], []
    for where, value, _ in entries:
        if "sigma" in where:
            spread.append((value, where.split(",", 1)[1].strip()))
        elif "sample" in where:
            samples.append(value)
        else:
            by_corner.setdefault(where.split()[0].rstrip(","), []).append(value)
    columns = [f"{worst(row, by_corner[corner]):.4g}" if corner in by_corner else "" for corner in CORNERS]
    if spread:
        values = [value for value, _ in spread]
        columns.append(f"{min(values):.4g} to {max(values):.4g} (mean +- {spread[0][1]})")
    elif samples:
        columns.append(f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)})")
    else:
        columns.append("")
    return columns


def table(config, folder, title):
    rows = rows_of(config)
    values = read_values(folder)
    verdict = read_verdict(folder)
    status = read_status(folder)

    header = ["Row", "Limit", *CORNERS, "Samples (count)", "Netlist", "Status"]
    body = []
    for name, row in rows.items():
        entries = values.get(name)
        if not entries:
            body.append([row.get("about", name), limit_text(row), *[""] * (len(CORNERS) + 2),
                         status.get(row.get("about", name), "not run")])
            continue
        kinds = {netlist for _, _, netlist in entries}
        if kinds == {"configured"}:
            netlist = "RTL and flow"
        elif kinds == {"layout"}:
            netlist = "extracted, whole cell"
        else:
            netlist = netlist_of(folder, row["figure"].split(".")[0])
        body.append([row.get("about", name), limit_text(row), *cells(row, entries), netlist,
                     status.get(row.get("about", name), "not run")])

    lines = [title, "~" * len(title), "", f"Verdict of the configuration in this run: SIGNOFF {verdict}.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for cells_of_row in [header, *body]:
        lines.append(f"   * - {cells_of_row[0]}")
        lines.extend(f"     - {cell}" for cell in cells_of_row[1:])
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="result tables of the datasheet from one sign-off run")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the tables name it")
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"), help="signoff's output folder")
    parser.add_argument("--out", default=str(ROOT / "doc" / "results.rst"))
    options = parser.parse_args(arguments)

    build = Path(options.build)
    try:
        parts = [table(ROOT / "signoff" / "modulator.toml", build / "modulator", "Modulator configuration"),
                 table(ROOT / "signoff" / "int1.toml", build / "int1", "Drawn first integrator configuration")]
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    banner = [".. " + "-" * 78, ".. results.rst", ".. Result tables of one sign-off run, written by doc/results.py",
              ".. " + "-" * 78, ""]
    text = "\n".join(banner) + "\n" + (
        f"The tables below were written by ``doc/results.py`` from the {options.run}. Each corner column holds "
        "the worst value at that corner, over the inputs that the row names, and the samples column the "
        "least and greatest of the mismatch samples. The status is signoff's own wording, which says "
        "'on the schematic' wherever any cell of the bench was simulated from its schematic, and the "
        "netlist column names the cells that were simulated from their extraction.\n\n") + "\n".join(parts)
    Path(options.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
