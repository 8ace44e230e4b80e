"""Merged extraction of a drawn block

Reads the flat, capacitance-only netlist that Magic extracts from a layout and writes it with the
fingers of each device merged into one instance and the shorted dummies dropped. Every capacitor is
kept. The kit's mismatch scales with the instance's w times l, so a merged device has the statistics
of its fingers.

    python3 tools/merge_fingers.py build/extracted/pumob_core.spice build/extracted/pumob_core_merged.spice
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sg13_(hv|lv)_[np]mos$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18, "": 1.0}


GEOMETRY = {"w", "ng", "as", "ad", "ps", "pd"}


class NetlistError(Exception):
    pass


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", word.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {word}")
    return float(match[1]) * SCALE[match[2]]


def lines(text):
    """Logical lines, with continuations joined and comments left out."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def device(words):
    """Terminals, model and parameters of one MOS instance line."""
    if len(words) < 6:
        raise NetlistError(f"too few fields for a device: {' '.join(words)}")
    drain, gate, source, bulk, model = words[1:6]
    values = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"parameter without a value in {words[0]}: {word}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{words[0]} has no {key}")
    if number(values.get("m", "1")) != 1:
        raise NetlistError(f"{words[0]} already has m; merge only single fingers")
    return drain, gate, source, bulk, model, values


def merge(text):
    """Merged netlist text, and the counts of fingers read and devices written."""
    header, body, fingers = None, [], 0
    groups = OrderedDict()
    for line in lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if header is not None:
                raise NetlistError("more than one subcircuit; merge a flat netlist")
            header = line
        elif head.startswith(".ends") or head == ".end":
            continue
        elif head.startswith("x") and len(words) > 5 and MOS.match(words[5]):
            drain, gate, source, bulk, model, values = device(words)
            fingers += 1

            # drop shorted dummies
            if drain == gate == source == bulk:
                continue

            # group by gate, bulk, the unordered channel nets and every other parameter (l, pre_layout)
            first, second = sorted((drain, source))
            others = tuple(sorted((key, value) for key, value in values.items() if key not in GEOMETRY))
            key = (model, gate, bulk, first, second, others)
            group = groups.setdefault(key, {"w": 0.0, "ng": 0, "area": {first: 0.0, second: 0.0},
                                            "perimeter": {first: 0.0, second: 0.0}})
            group["w"] += number(values["w"])
            group["ng"] += int(number(values.get("ng", "1")))
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] += number(values.get(area, "0"))
                group["perimeter"][net] += number(values.get(perimeter, "0"))
        elif head.startswith(("c", "r", "x")):
            body.append(line)
        else:
            raise NetlistError(f"line not understood: {line}")
    if header is None:
        raise NetlistError("no .subckt line")
    if not groups:
        raise NetlistError("no MOS device found")

    # write one instance a group
    devices = []
    for index, ((model, gate, bulk, first, second, others), group) in enumerate(groups.items()):
        rest = "".join(f" {key}={value}" for key, value in others)
        devices.append(
            f"Xm{index} {first} {gate} {second} {bulk} {model} w={group['w'] * 1e6:.6g}u{rest} "
            f"ng={group['ng']} ad={group['area'][first] * 1e12:.6g}p as={group['area'][second] * 1e12:.6g}p "
            f"pd={group['perimeter'][first] * 1e6:.6g}u ps={group['perimeter'][second] * 1e6:.6g}u")
    name = header.split()[1]
    text = "\n".join([f"* {name}, extracted by Magic, fingers merged by tools/merge_fingers.py", header,
                      *devices, *body, f".ends {name}", ""])
    return text, fingers, len(devices)


def main():
    if len(sys.argv) != 3:
        print("usage: python3 tools/merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        sys.exit(2)
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"merging fingers of {source}", file=sys.stderr)
    try:
        text, fingers, devices = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
    target.write_text(text)
    print(f"{fingers} fingers into {devices} devices, written to {target}", file=sys.stderr)


if __name__ == "__main__":
    main()
