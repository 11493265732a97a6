#!/usr/bin/env python3
#------------------------------------------------------------------------------
# merge_fingers.py  parallel MOS fingers of an extraction as one device
#------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE      = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([\d.]+(?:e[+-]?\d+)?)([munpf]?)", text.lower())
    if not match:
        raise MergeError(f"cannot read the value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merged_lines(lines):
    """LINES of one subcircuit body with every group of parallel MOS fingers written as one device.

    Fingers are parallel when they share model, gate, bulk, width and length
    and join the same two nets, in either order. Each merged device has ng fingers, the
    summed width, and the summed junction areas and perimeters of each net's
    side, which the kit's model takes as given once as is set.
    """
    groups, order, others = {}, [], []
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or not any(word in MOS_MODELS for word in words):
            others.append(line)
            continue
        if len(words) < 6 or words[5] not in MOS_MODELS:
            raise MergeError(f"cannot read the device line '{line.strip()}'")
        name, drain, gate, source, bulk, model = words[:6]
        values = {}
        for word in words[6:]:
            if "=" not in word:
                raise MergeError(f"{name}: '{word}' is no parameter")
            key, value = word.split("=", 1)
            values[key.lower()] = value
        if values.get("ng", "1") != "1" or "m" in values:
            raise MergeError(f"{name} has ng or m already, so the netlist is no finger-by-finger extraction")
        missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in values]
        if missing:
            raise MergeError(f"{name} has no {missing[0]}")

        low, high = sorted((drain, source))
        drain_side = (number(values["ad"]), number(values["pd"]))
        source_side = (number(values["as"]), number(values["ps"]))
        if drain == source:
            areas = {drain: (drain_side[0] + source_side[0], drain_side[1] + source_side[1])}
        else:
            areas = {drain: drain_side, source: source_side}
        key = (model, gate, bulk, low, high, values["w"], values["l"])
        if key not in groups:
            order.append(key)
            groups[key] = dict(name=name, width=0.0, count=0, area={low: 0.0, high: 0.0},
                               perimeter={low: 0.0, high: 0.0},
                               rest=[word for word in words[6:] if word.split("=")[0].lower()
                                     not in ("w", "l", "ad", "as", "pd", "ps")])
        group = groups[key]
        group["width"] += number(values["w"])
        group["count"] += 1
        for net, (area, perimeter) in areas.items():
            group["area"][net] += area
            group["perimeter"][net] += perimeter

    devices = []
    for key in order:
        model, gate, bulk, low, high, _, length = key
        group = groups[key]
        if low == high:
            drain_area, source_area = group["area"][low] / 2, group["area"][low] / 2
            drain_perimeter, source_perimeter = group["perimeter"][low] / 2, group["perimeter"][low] / 2
        else:
            drain_area, source_area = group["area"][low], group["area"][high]
            drain_perimeter, source_perimeter = group["perimeter"][low], group["perimeter"][high]
        devices.append(f"{group['name']} {low} {gate} {high} {bulk} {model} w={group['width'] * 1e6:.6g}u "
                       f"l={length} ng={group['count']} ad={drain_area * 1e12:.6g}p pd={drain_perimeter * 1e6:.6g}u "
                       f"as={source_area * 1e12:.6g}p ps={source_perimeter * 1e6:.6g}u " + " ".join(group["rest"]))
    return [line.rstrip() for line in devices] + others


def merge(text, cell):
    """TEXT with the fingers of subcircuit CELL merged, and the count of MOS lines before and after."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^(\s*\.subckt\s+{re.escape(cell)}\s.*?\n)(.*?)(^\s*\.ends\b.*)", text, re.M | re.I | re.S)
    if not match:
        raise MergeError(f"no subcircuit {cell}")
    body = match.group(2).splitlines()
    merged = merged_lines(body)
    before = sum(1 for line in body if any(model in line.split() for model in MOS_MODELS))
    after = sum(1 for line in merged if any(model in line.split() for model in MOS_MODELS))
    if before == 0:
        raise MergeError(f"{cell} holds no MOS finger")
    return text[:match.start(2)] + "\n".join(merged) + "\n" + text[match.end(2):], before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted subcircuit")
    parser.add_argument("extracted")
    parser.add_argument("output")
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.extracted).read_text()
        merged, before, after = merge(text, arguments.cell)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = f"* {arguments.cell}: {before} MOS fingers of {arguments.extracted} merged into {after} devices " \
             f"by layout/merge_fingers.py\n"
    Path(arguments.output).write_text(header + merged)
    print(f"{arguments.cell}: {before} fingers, {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
