# ------------------------------------------------------------------------------
# merge_fingers.py
# Extracted netlist with parallel fingers merged into devices
# ------------------------------------------------------------------------------

"""Magic writes every finger of a drawn MOS as a device of its own, so the
extracted SVMA1 holds three times the transistors of its schematic and the
whole-modulator transient three times the model evaluations. Fingers in
parallel (same gate, bulk, model and length, drain and source in either order)
are merged into one device with the summed width, areas and perimeters and
their count as ng. Devices whose drain and source are one net (dummies) and
capacitors with both plates on one net carry no signal and are dropped. Every
other line, the wiring capacitors included, is kept as it is."""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(?P<name>X\S+)\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)\s+"
                 r"(?P<model>sg13_lv_[np]mos)\s+(?P<params>.*)$", re.IGNORECASE)
CAP = re.compile(r"^X\S+\s+(?P<plus>\S+)\s+(?P<minus>\S+)\s+cap_cmim\b", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE[match[2]]


def parameters(text):
    found = {}
    for word in text.split():
        if "=" not in word:
            raise NetlistError(f"{word!r} is not a parameter")
        key, _, number = word.partition("=")
        found[key.lower()] = number
    for key in SUMMED + ("l",):
        if key not in found:
            raise NetlistError(f"a device has no {key}")
    return found


def merge(lines):
    groups = {}
    order = []
    kept = []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continued lines are not read")
        mos = MOS.match(line.strip())
        if mos:
            if mos["d"] == mos["s"]:
                continue
            params = parameters(mos["params"])
            key = (frozenset((mos["d"], mos["s"])), mos["g"], mos["b"], mos["model"].lower(), value(params["l"]))
            if key not in groups:
                groups[key] = {"first": mos, "params": params, "sums": dict.fromkeys(SUMMED, 0.0), "count": 0}
                order.append(key)
                kept.append(key)
            group = groups[key]
            swapped = mos["d"] != group["first"]["d"]
            for name in SUMMED:
                source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
                group["sums"][name] += value(params[source])
            group["count"] += 1
            continue
        cap = CAP.match(line.strip())
        if cap and cap["plus"] == cap["minus"]:
            continue
        kept.append(line.rstrip("\n"))

    out = []
    for item in kept:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        group = groups[item]
        first = group["first"]
        params = dict(group["params"])
        for name in SUMMED:
            params[name] = f"{group['sums'][name]:.6g}"
        params["ng"] = str(group["count"])
        words = " ".join(f"{key}={number}" for key, number in params.items())
        out.append(f"{first['name']} {first['d']} {first['g']} {first['s']} {first['b']} {first['model']} {words}")
    return out


def main(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise NetlistError(f"{source} is missing")
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source} holds no subcircuit")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        main(*sys.argv[1:])
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
