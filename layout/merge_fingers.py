#!/usr/bin/env python3
"""Merge the one-device-per-finger extraction of a drawn cell back into one
instance per transistor, so the benches simulate as many devices as the
schematic has (review finding D6).

  python3 layout/merge_fingers.py build/extracted/lockin_psd_pair.spice build/merged/lockin_psd_pair.spice

Fingers with the same model, gate, bulk, length and pair of diffusion nets
are one device: ng is their count, w and the junction areas and perimeters
of each diffusion net are summed, and drain and source are interchangeable.
Every other element (resistors, MIMs, Magic's capacitors) is kept as it is.
"""
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = {"w", "ad", "as", "pd", "ps", "ng", "m"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class MergeError(ValueError):
    pass


def number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise MergeError(f"not a number: {text!r}")
    value = float(found.group(1))
    suffix = (found.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def fmt(value):
    return f"{value:.6g}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    words = line.split()
    if len(words) < 6:
        raise MergeError(f"transistor line too short: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"parameter without a value in {name}: {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{name} has no {key}")
    if "m" in params and number(params["m"]) != 1:
        raise MergeError(f"{name} carries m={params['m']}; the extraction is expected finger by finger")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model, "params": params}


def merge(text):
    lines = logical_lines(text)
    opened = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    closed = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1 or closed[0] < opened[0]:
        raise MergeError("expected exactly one .subckt ... .ends")
    head, body = lines[:opened[0] + 1], lines[opened[0] + 1:closed[0]]

    groups, order, others = {}, [], []
    for line in body:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if line[0] in "Xx" and len(words) >= 6 and words[5] in MOS_MODELS:
            fet = parse_mos(line)
            rest = tuple(sorted((k, v) for k, v in fet["params"].items() if k not in SUMMED | {"l"}))
            key = (fet["model"], fet["g"], fet["b"], frozenset((fet["d"], fet["s"])), number(fet["params"]["l"]), rest)
            if key not in groups:
                groups[key] = {"d": fet["d"], "s": fet["s"], "g": fet["g"], "b": fet["b"], "model": fet["model"],
                               "rest": rest, "l": fet["params"]["l"], "w": 0.0, "ng": 0, "area": {}, "perimeter": {}}
                order.append(key)
            group = groups[key]
            fingers = int(number(fet["params"].get("ng", "1")))
            group["w"] += number(fet["params"]["w"])
            group["ng"] += fingers
            for net, area, perimeter in ((fet["d"], "ad", "pd"), (fet["s"], "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + number(fet["params"].get(area, "0"))
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(fet["params"].get(perimeter, "0"))
        elif line[0] in "XxCcRr":
            others.append(line)
        else:
            raise MergeError(f"unexpected element: {line!r}")
    if not groups:
        raise MergeError("no transistor in the netlist")

    out = ["* merged by layout/merge_fingers.py from signoff's extraction; do not edit"]
    out += [line for line in head if line.strip() and not line.startswith("*")]
    for k, key in enumerate(order):
        g = groups[key]
        drain, source = g["d"], g["s"]
        # both sides on one net (a shorted dummy): the areas already sum on it
        ad, pd = g["area"][drain], g["perimeter"][drain]
        as_, ps = (0.0, 0.0) if drain == source else (g["area"][source], g["perimeter"][source])
        if drain == source:
            ad, as_ = ad / 2, ad / 2
            pd, ps = pd / 2, pd / 2
        extra = "".join(f" {name}={value}" for name, value in g["rest"])
        out.append(f"XM{k} {drain} {g['g']} {source} {g['b']} {g['model']} w={fmt(g['w'])} l={g['l']} ng={g['ng']}"
                   f" ad={fmt(ad)} as={fmt(as_)} pd={fmt(pd)} ps={fmt(ps)}{extra}")
    out.extend(others)
    out.append(lines[closed[0]])
    return "\n".join(out) + "\n", sum(g["ng"] for g in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, fingers, devices = merge(source.read_text())
    except (OSError, MergeError) as err:
        print(f"merge_fingers: {source}: {err}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_fingers: {fingers} fingers -> {devices} transistors in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
