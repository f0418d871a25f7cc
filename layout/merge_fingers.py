#!/usr/bin/env python3
"""Merges the parallel fingers of a Magic-extracted netlist into one device each.

Usage: merge_fingers.py IN OUT

Magic extracts every finger of a drawn MOS device as a device of its own (the drawn mirror gives
488). Fingers in parallel, the same model, gate, bulk and length with the same pair of
source/drain nets, become one device with the summed width, ng = the number of fingers and the
summed junction areas and perimeters (swapped where a finger's source and drain are the other
way round). Everything else (the wiring capacitors, other devices, the .subckt line) is written
as it is. The result is the same circuit with as many devices as the schematic has, so that
ngspice's rshunt (1 pA/V on every node, device-internal nodes included) weighs on it as on the
schematic, and it simulates faster. The whole-channel configuration simulates this file
(build/extracted/CELL.merged.spice, not committed); signoff checks that it matches the schematic.
"""
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    lines = logical_lines(open(argv[1]).read())
    groups = {}
    order = []
    out = []
    fingers = 0
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS:
            d, g, s, b, model = words[1:6]
            params = dict(w.split("=", 1) for w in words[6:])
            if "m" in params or "mult" in params:
                raise SystemExit(f"{argv[1]}: a device with m= is not merged here: {line}")
            key = (model, tuple(sorted((d, s))), g, b, params.get("l"), params.get("pre_layout"))
            swapped = (d, s) != key[1]
            ng = int(number(params.get("ng", "1")))
            area = {k: number(params.get(k, "0")) for k in ("ad", "as", "pd", "ps")}
            if swapped:
                area = {"ad": area["as"], "as": area["ad"], "pd": area["ps"], "ps": area["pd"]}
            if key not in groups:
                groups[key] = {"w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                order.append(key)
                out.append(key)
            acc = groups[key]
            acc["w"] += number(params["w"])
            acc["ng"] += ng
            for k in area:
                acc[k] += area[k]
            fingers += 1
        else:
            out.append(line)
    text = [f"* {argv[1]} with its parallel fingers merged (layout/merge_fingers.py): "
            f"{fingers} devices into {len(groups)}"]
    for n, item in enumerate(out):
        if isinstance(item, tuple):
            model, (d, s), g, b, l, pre = item
            acc = groups[item]
            extra = f" pre_layout={pre}" if pre is not None else ""
            text.append(f"XM{n} {d} {g} {s} {b} {model} w={acc['w']:.6g} l={l} ng={acc['ng']} "
                        f"ad={acc['ad']:.6g} as={acc['as']:.6g} pd={acc['pd']:.6g} "
                        f"ps={acc['ps']:.6g}{extra}")
        else:
            text.append(item)
    open(argv[2], "w").write("\n".join(text) + "\n")
    print(f"{argv[2]}: {fingers} devices into {len(groups)}")


if __name__ == "__main__":
    main(sys.argv)
