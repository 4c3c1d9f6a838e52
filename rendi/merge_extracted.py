# ---------------------------------------------------------------------------
# merge_extracted.py  extracted core with parallel units and fingers merged
# ---------------------------------------------------------------------------

# Magic writes one instance a unit and a finger, which costs about five times
# the CPU a time point of the schematic. Parallel units become one device with
# m = mult = N, so the group keeps its own mismatch spread as in the
# schematic, and parallel fingers become one device with nf = N and their
# junctions summed. Every capacitor is kept as extracted.

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from rendi.sizing.core import UNIT_L, UNIT_W

JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"{path}: no such netlist")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MergeError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text.strip()))
    return lines


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    lowered = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scale[suffix]
    return float(lowered)


def device(path, line_number, text):
    """Name, nodes, model and parameters of one X line."""
    words = text.split()
    params = {}
    while words and "=" in words[-1]:
        key, value = words.pop().split("=", 1)
        try:
            params[key.lower()] = number(value)
        except ValueError:
            raise MergeError(f"{path}:{line_number}: unreadable value in {key}={value}") from None
    if len(words) < 4:
        raise MergeError(f"{path}:{line_number}: too few nodes in '{text}'")
    name, *nodes, model = words
    kind = "mos" if "fet" in model else "res" if "res" in model else None
    if kind is None or (kind == "mos" and len(nodes) != 4) or (kind == "res" and len(nodes) != 3):
        raise MergeError(f"{path}:{line_number}: not a transistor or resistor: '{text}'")
    if kind == "mos" and not {"w", "l"} <= params.keys():
        raise MergeError(f"{path}:{line_number}: transistor without w and l")
    if "l" not in params:
        raise MergeError(f"{path}:{line_number}: resistor without l")
    return {"name": name, "nodes": nodes, "model": model, "kind": kind, "params": params}


def read_netlist(path, cell):
    """Header, devices and other element lines of one subcircuit."""
    header, devices, kept, inside = None, [], [], False
    for line_number, text in logical_lines(path):
        lowered = text.lower()
        if lowered.startswith(".subckt"):
            inside = text.split()[1] == cell
            if inside:
                header = text
        elif lowered.startswith(".ends"):
            inside = False
        elif not inside:
            continue
        elif text[0] in "Xx":
            devices.append(device(path, line_number, text))
        elif text[0] in "Cc" and len(text.split()) == 4:
            try:
                number(text.split()[3])
            except ValueError:
                raise MergeError(f"{path}:{line_number}: unreadable capacitor '{text}'") from None
            kept.append(text)
        else:
            raise MergeError(f"{path}:{line_number}: unexpected line '{text}'")
    if header is None:
        raise MergeError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise MergeError(f"{path}: no device in {cell}")
    return header, devices, kept


# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------

def mos_key(entry):
    drain, gate, source, body = (node.lower() for node in entry["nodes"])
    return entry["model"], tuple(sorted((drain, source))), gate, body, round(entry["params"]["w"], 6), round(entry["params"]["l"], 6)


def is_unit(entry):
    return abs(entry["params"]["w"] - UNIT_W) < 1e-6 and abs(entry["params"]["l"] - UNIT_L) < 1e-6


def merge(devices):
    """Merged transistors keyed like mos_key, with their count and summed junctions by node."""
    groups = defaultdict(lambda: {"count": 0, "area": defaultdict(float), "perimeter": defaultdict(float)})
    for entry in devices:
        if entry["kind"] != "mos":
            continue
        key = mos_key(entry)
        group = groups[key]
        group["first"] = group.get("first", entry)
        group["count"] += 1
        drain, source = entry["nodes"][0].lower(), entry["nodes"][2].lower()
        params = entry["params"]
        group["area"][drain] += params.get("ad", 0.0) * params.get("m", 1)
        group["area"][source] += params.get("as", 0.0) * params.get("m", 1)
        group["perimeter"][drain] += params.get("pd", 0.0) * params.get("m", 1)
        group["perimeter"][source] += params.get("ps", 0.0) * params.get("m", 1)
    return groups


def schematic_counts(devices):
    """Units (m) or fingers (nf) of each transistor of the schematic, keyed like mos_key."""
    counts, orientation = defaultdict(int), {}
    for entry in devices:
        if entry["kind"] != "mos":
            continue
        params = entry["params"]
        fingers = int(params.get("nf", 1))
        # A finger's width is the device's over nf, as the extraction writes it
        finger = dict(entry, params=dict(params, w=params["w"] / fingers))
        key = mos_key(finger)
        counts[key] += int(params.get("m", 1)) * fingers
        orientation[key] = (entry["nodes"][0], entry["nodes"][2])
    return counts, orientation


def write(header, devices, kept, groups, orientation, out):
    lines = ["* rendi_core, extracted by Magic, with parallel units and fingers merged", header]
    for key, group in groups.items():
        model, _, gate, body, width, length = key
        first = group["first"]
        drain, source = orientation[key]
        d, s = drain.lower(), source.lower()
        nodes = f"{drain} {first['nodes'][1]} {source} {first['nodes'][3]}"
        count = group["count"]
        if is_unit(first):
            share = 1 / count
            size = f"w={width:g} l={length:g} mult={count} m={count}"
        else:
            share = 1
            size = f"w={width * count:g} l={length:g}" + (f" nf={count}" if count > 1 else "")
        junctions = (f"ad={group['area'][d] * share:.6g} as={group['area'][s] * share:.6g} "
                     f"pd={group['perimeter'][d] * share:.6g} ps={group['perimeter'][s] * share:.6g}")
        lines.append(f"{first['name']} {nodes} {model} {size} {junctions}")
    for entry in devices:
        if entry["kind"] == "res":
            params = " ".join(f"{key}={value:g}" for key, value in entry["params"].items())
            lines.append(f"{entry['name']} {' '.join(entry['nodes'])} {entry['model']} {params}")
    lines += kept
    lines.append(f".ends {header.split()[1]}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


def run(extracted, schematic, out, cell):
    header, devices, kept = read_netlist(extracted, cell)
    _, reference, _ = read_netlist(schematic, cell)
    groups = merge(devices)
    counts, orientation = schematic_counts(reference)

    # The merged transistors must be the schematic's, count for count
    wrong = [f"{key[1]} gate {key[2]}: {groups[key]['count'] if key in groups else 0} drawn, {counts[key]} in the schematic"
             for key in counts.keys() | groups.keys()
             if (groups[key]["count"] if key in groups else 0) != counts.get(key, 0)]
    if wrong:
        raise MergeError("transistors differ from the schematic: " + "; ".join(sorted(wrong)))
    drawn = sum(entry["params"]["l"] for entry in devices if entry["kind"] == "res")
    planned = sum(entry["params"]["l"] for entry in reference if entry["kind"] == "res")
    if abs(drawn - planned) > 1e-6 * max(planned, 1):
        raise MergeError(f"resistor length {drawn:g} um drawn, {planned:g} um in the schematic")

    write(header, devices, kept, groups, orientation, out)
    return len(devices), len(groups) + sum(entry["kind"] == "res" for entry in devices), len(kept)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rendi.merge_extracted")
    parser.add_argument("--extracted", default="build/extracted/rendi_core.spice")
    parser.add_argument("--schematic", default="cells/rendi_core.spice")
    parser.add_argument("--out", default="build/extracted/rendi_core_merged.spice")
    parser.add_argument("--cell", default="rendi_core")
    args = parser.parse_args(argv)
    try:
        before, after, capacitors = run(args.extracted, args.schematic, args.out, args.cell)
    except MergeError as error:
        sys.exit(f"merge_extracted: {error}")
    print(f"{args.out}: {before} devices merged into {after}, {capacitors} capacitors kept")


if __name__ == "__main__":
    main()
