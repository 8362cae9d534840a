# ------------------------------------------------------------------------------
# symmetry.py
# Differential balance of the extracted first integrator
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

# ---------------------------------------------------------------- nets
# Mirror pairs of int1's nets as Magic names them, the positive half first.
# The positive half is int1_sc's sampling path from INP to OUTP with its DAC
# gating, and SVMA1's branch that drives OUTP. The virtual ground of that
# path, vgn, is SVMA1's INN, so SVMA1's input pair crosses the halves.
MIRROR = [
    ("INP", "INN"), ("xsc_lp", "xsc_ln"), ("xsc_rp", "xsc_rn"), ("vgn", "vgp"), ("OUTP", "OUTN"),
    ("D", "DB"), ("xsc_nandp", "xsc_nandn"), ("xsc_dacp", "xsc_dacn"), ("xsc_x1", "xsc_x2"),
    ("xamp_gpp", "xamp_gpn"), ("xamp_cpp", "xamp_cpn"), ("xamp_xpp", "xamp_xpn"), ("xamp_ypp", "xamp_ypn"),
    ("xamp_gnp", "xamp_gnn"), ("xamp_cnp", "xamp_cnn"), ("xamp_xnp", "xamp_xnn"), ("xamp_ynp", "xamp_ynn"),
]

# Each pair is a net's total or its coupling to a shared net, with the aim on
# their difference in per cent of the smaller.
PAIRS = [
    ("Virtual grounds", "vgn", "vgp", 2.0),
    ("SVMA1 inputs to tp", ("vgn", "xamp_tp"), ("vgp", "xamp_tp"), 2.0),
    ("SVMA1 inputs to tn", ("vgn", "xamp_tn"), ("vgp", "xamp_tn"), 2.0),
    ("PMOS mirror gates", "xamp_gpp", "xamp_gpn", 5.0),
    ("NMOS mirror gates", "xamp_gnp", "xamp_gnn", 5.0),
    ("Cs1 top plates", "xsc_rp", "xsc_rn", None),
    ("Cs1 bottom plates", "xsc_lp", "xsc_ln", None),
    ("Outputs", "OUTP", "OUTN", None),
]

SAMPLING = ["xsc_lp", "xsc_rp", "xsc_ln", "xsc_rn"]
INPUTS = ["INP", "INN", "vgn", "vgp"]
CLOCKS = ["P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB", "RST", "RSTB", "D", "DB",
          "xsc_nandp", "xsc_nandn", "xsc_dacp", "xsc_dacn", "xsc_x1", "xsc_x2"]

CROSS_FLOOR = 0.1       # fF, couplings between the halves listed from here
SAMPLING_AIM = 1.0      # fF, between the halves' sampling nodes
CLOCK_AIM = 0.5         # fF, from a clock to an input or virtual ground
UNMATCHED_ROWS = 12

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class SymmetryError(Exception):
    pass


# ---------------------------------------------------------------- reading

def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)[fF]?", text)
    if not match:
        raise SymmetryError(f"{text!r} is not a capacitance")
    return float(match[1]) * SCALE[match[2].lower()]


def read(path):
    """Couplings in fF by frozenset of two nets, and every net named."""
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"{path} is missing")
    couplings, nets = {}, set()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            nets.update(words[2:])
        elif head in (".ends", ".end"):
            continue
        elif head[0] == "x":
            nets.update(word for word in words[1:] if "=" not in word)
        elif head[0] == "c":
            if len(words) != 4:
                raise SymmetryError(f"{path}:{number}: a coupling needs two nets and a value: {line.strip()!r}")
            _, first, second, value = words
            try:
                femtofarads = farads(value) * 1e15
            except SymmetryError as error:
                raise SymmetryError(f"{path}:{number}: {error}") from None
            if femtofarads < 0:
                raise SymmetryError(f"{path}:{number}: negative capacitance")
            nets.update((first, second))
            if first != second:
                key = frozenset((first, second))
                couplings[key] = couplings.get(key, 0.0) + femtofarads
        else:
            raise SymmetryError(f"{path}:{number}: unread line {line.strip()!r}")
    if not couplings:
        raise SymmetryError(f"{path} holds no wiring capacitance")
    wanted = {net for pair in MIRROR for net in pair} | set(CLOCKS) | set(INPUTS)
    wanted |= {net for _, *members, _ in PAIRS for member in members
               for net in ((member,) if isinstance(member, str) else member)}
    missing = sorted(wanted - nets)
    if missing:
        raise SymmetryError(f"{path} has no net {', '.join(missing)}")
    return couplings, nets


# ---------------------------------------------------------------- figures

def total(couplings, net):
    return sum(value for key, value in couplings.items() if net in key)


def coupling(couplings, first, second):
    return couplings.get(frozenset((first, second)), 0.0)


def figure(couplings, member):
    return total(couplings, member) if isinstance(member, str) else coupling(couplings, *member)


def difference(positive, negative):
    """Per cent of the smaller of the two."""
    smaller = min(positive, negative)
    if positive == negative:
        return 0.0
    return float("inf") if smaller == 0 else 100.0 * abs(positive - negative) / smaller


def swap(net):
    for positive, negative in MIRROR:
        if net == positive:
            return negative
        if net == negative:
            return positive
    return net


def half(net):
    for positive, negative in MIRROR:
        if net == positive:
            return "positive"
        if net == negative:
            return "negative"
    return ""


def analyse(couplings):
    pairs = []
    for name, positive, negative, aim in PAIRS:
        first, second = figure(couplings, positive), figure(couplings, negative)
        percent = difference(first, second)
        pairs.append({"name": name, "positive": positive, "negative": negative, "values": (first, second),
                      "percent": percent, "aim": aim, "met": None if aim is None else percent <= aim})

    cross = []
    for key, value in couplings.items():
        first, second = sorted(key, key=lambda net: half(net) != "positive")
        if half(first) == "positive" and half(second) == "negative" and value > CROSS_FLOOR:
            cross.append((first, second, value))
    cross.sort(key=lambda row: -row[2])
    sampling = [row for row in cross if row[0] in SAMPLING and row[1] in SAMPLING]
    sampling_worst = max(sampling, key=lambda row: row[2], default=None)

    clocks = {(clock, net): coupling(couplings, clock, net) for clock in CLOCKS for net in INPUTS}
    clock_worst = max(clocks.items(), key=lambda item: item[1])

    unmatched, seen = [], set()
    for key, value in couplings.items():
        first, second = sorted(key, key=lambda net: (not half(net), net))
        mirrored = frozenset((swap(first), swap(second)))
        if mirrored == key or key in seen:
            continue
        seen.update((key, mirrored))
        other = couplings.get(mirrored, 0.0)
        if half(first) == "negative":
            first, second, value, other = swap(first), swap(second), other, value
        if abs(value - other) >= 0.005:
            unmatched.append((first, second, value, other))
    unmatched.sort(key=lambda row: -abs(row[2] - row[3]))

    aims = [(f"{row['name']} within {row['aim']:g} %", f"{percent_text(row['percent'])} %", row["met"])
            for row in pairs if row["aim"] is not None]
    if sampling_worst:
        worst = f"{sampling_worst[0]} to {sampling_worst[1]}, {sampling_worst[2]:.2f} fF"
    else:
        worst = f"none above {CROSS_FLOOR:g} fF"
    aims.append((f"Sampling nodes across the halves at most {SAMPLING_AIM:g} fF", worst,
                 sampling_worst is None or sampling_worst[2] <= SAMPLING_AIM))
    (clock, net), value = clock_worst
    aims.append((f"Clock to input or virtual ground at most {CLOCK_AIM:g} fF", f"{clock} to {net}, {value:.2f} fF",
                 value <= CLOCK_AIM))
    return {"pairs": pairs, "cross": cross, "sampling_worst": sampling_worst, "clocks": clocks,
            "clock_worst": clock_worst, "unmatched": unmatched[:UNMATCHED_ROWS], "aims": aims}


# ---------------------------------------------------------------- tables

def label(member):
    return member if isinstance(member, str) else f"{member[0]} to {member[1]}"


def percent_text(value):
    return "inf" if value == float("inf") else f"{value:.1f}"


def tables(result):
    """(title, sentence, header, rows) of every table of the record."""
    pair_rows = [[row["name"], label(row["positive"]), f"{row['values'][0]:.2f}", label(row["negative"]),
                  f"{row['values'][1]:.2f}", percent_text(row["percent"]),
                  "" if row["aim"] is None else f"{row['aim']:g}",
                  "" if row["met"] is None else ("met" if row["met"] else "missed")]
                 for row in result["pairs"]]
    cross_rows = [[first, second, f"{value:.2f}"] for first, second, value in result["cross"]]
    clock_rows = [[clock] + [f"{result['clocks'][(clock, net)]:.2f}" for net in INPUTS] for clock in CLOCKS]
    unmatched_rows = [[first, second, f"{value:.2f}", f"{other:.2f}", f"{value - other:+.2f}"]
                      for first, second, value, other in result["unmatched"]]
    aim_rows = [[text, worst, "met" if met else "missed"] for text, worst, met in result["aims"]]
    return [
        ("Aims", "The aims and their outcome are listed below.", ["Aim", "Figure", "Outcome"], aim_rows),
        ("Differential pairs",
         "Each pair's figures in fF are listed below, with their difference in per cent of the smaller. "
         "A net's figure is its total wiring capacitance, and a pair of nets gives their coupling.",
         ["Pair", "Positive", "fF", "Negative", "fF", "Difference (%)", "Aim (%)", "Outcome"], pair_rows),
        ("Couplings between the halves",
         f"Every coupling above {CROSS_FLOOR:g} fF from a net of the positive half to one of the negative half "
         "is listed below.", ["Positive", "Negative", "fF"], cross_rows),
        ("Clock couplings",
         "The coupling in fF of every clock and DAC control to each input and virtual ground is listed below.",
         ["Clock"] + INPUTS, clock_rows),
        ("Largest unmatched couplings",
         "The couplings that differ most from their mirror image are listed below, positive half first.",
         ["Net", "To", "fF", "Mirror (fF)", "Difference (fF)"], unmatched_rows),
    ]


def text_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in [header] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def rst_table(header, rows):
    if not rows:
        rows = [["none"] + [""] * (len(header) - 1)]
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in rows]
    head = "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip()
    return "\n".join([rule, head, rule] + body + [rule])


def record(result, name, title, commit):
    lines = [".. " + "-" * 78, f".. {name}", ".. Symmetry record of the first integrator, by layout/symmetry.py",
             ".. " + "-" * 78, "", title, "~" * len(title), "",
             "The tables below were written by ``layout/symmetry.py`` (``make symmetry``) from Magic's "
             f"extraction of ``int1`` (``signoff extract signoff/int1.toml int1``) as drawn at commit {commit}. "
             "Only wiring capacitance is counted, not that of the devices.", ""]
    for heading, sentence, header, rows in tables(result):
        lines += [heading, "^" * len(heading), "", sentence, "", rst_table(header, rows), ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- command

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Differential balance of the extracted first integrator")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--rst", type=Path, help="record to write")
    parser.add_argument("--commit", default="unknown")
    parser.add_argument("--title", default="Symmetry of the drawn first integrator")
    options = parser.parse_args(arguments)
    try:
        result = analyse(read(options.netlist)[0])
    except SymmetryError as error:
        print(f"symmetry: {error}", file=sys.stderr)
        return 2

    for heading, _, header, rows in tables(result):
        print(heading)
        print(text_table(header, rows) if rows else "none")
        print()
    if options.rst:
        options.rst.parent.mkdir(parents=True, exist_ok=True)
        options.rst.write_text(record(result, options.rst.name, options.title, options.commit))
        print(f"wrote {options.rst}")
    missed = [text for text, _, met in result["aims"] if not met]
    print("symmetry: all aims met" if not missed else f"symmetry: {len(missed)} aims missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
