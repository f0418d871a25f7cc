#!/usr/bin/env python3
"""Drawn core's wiring for the leaf benches."""
import argparse
import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum])?f?", text.strip().lower())
    if not m:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw)
    return lines


def instance_nodes(path, name, cell=None):
    """The nodes and the cell of instance NAME (an X line) in a netlist or deck."""
    for line in logical_lines(path):
        words = line.split()
        if words and words[0].lower() == name.lower():
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) < 2:
                break
            if cell is not None and nodes[-1].lower() != cell.lower():
                raise SystemExit(f"{path}: {name} is a {nodes[-1]}, not a {cell}")
            return [n.lower() for n in nodes[:-1]], nodes[-1].lower()
    raise SystemExit(f"{path}: no instance {name}")


def read_caps(path):
    """The wiring capacitors of a flat extracted subcircuit: (name, net, net, farads)."""
    caps = []
    inside = False
    for line in logical_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = True
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("c"):
            if len(words) < 4:
                raise SystemExit(f"{path}: a capacitor line that cannot be read: {line}")
            try:
                value = number(words[3])
            except ValueError as err:
                raise SystemExit(f"{path}: {err}: {line}")
            caps.append((words[0], words[1].lower(), words[2].lower(), value))
    if not caps:
        raise SystemExit(f"{path}: no wiring capacitors in a subcircuit")
    return caps


def bench_wiring(caps, maps, fixed):
    """Bench capacitors from the extraction's: maps is [(core instance, bench instance,
    {core net: bench node})], fixed {core net: bench node} over every map. A capacitor on a net
    inside a mapped instance goes to that instance's bench copy (x_net -> bench.net), its other
    end through the same instance's ports, or to ground where that net is none of its own; one
    between two core-level nets goes to each mapped instance that has one of them as a port."""
    out = {}

    def inner(net):
        for core, bench, _ in maps:
            prefix = core.lower() + "_"
            if net.startswith(prefix):
                return core, f"{bench.lower()}.{net[len(prefix):]}"
        return None

    def through(net, ports):
        if net in fixed:
            return fixed[net]
        return ports.get(net)

    for _, a, b, value in caps:
        ia, ib = inner(a), inner(b)
        pairs = []
        if ia or ib:
            for side, other, me in ((ia, b, ia), (ib, a, ib)):
                if not me:
                    continue
                ports = next(p for c, _, p in maps if c == me[0])
                o = inner(other)
                far = o[1] if o else (through(other, ports) or "0")
                pairs.append((me[1], far))
        else:
            for _, _, ports in maps:
                na, nb = through(a, ports), through(b, ports)
                if na is None and nb is None:
                    continue
                pairs.append((na or "0", nb or "0"))
        for n1, n2 in set(tuple(sorted(p)) for p in pairs):
            if n1 != n2:
                out[(n1, n2)] = out.get((n1, n2), 0.0) + value
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Carries the drawn core's wiring capacitance into a leaf bench: the "
        "extracted core's capacitors on the nets of each mapped instance, written as capacitors "
        "on the bench's copy of that instance (its inner nodes by name, x.net).")
    parser.add_argument("extracted", help="the extracted core (Magic's flat netlist)")
    parser.add_argument("core", help="the core's schematic subcircuit (cir/osc_core.sp)")
    parser.add_argument("deck", help="the leaf bench's deck")
    parser.add_argument("maps", nargs="+", metavar="CORE_INST:BENCH_INST")
    parser.add_argument("--net", action="append", default=[], metavar="CORE_NET=NODE",
                        help="a core net that goes to one bench node whichever instance has it")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)

    print(f"wiring: reading {args.extracted}")
    caps = read_caps(args.extracted)
    maps = []
    for item in args.maps:
        if item.count(":") != 1:
            raise SystemExit(f"wiring: {item!r} is not CORE_INST:BENCH_INST")
        core, bench = item.split(":")
        core_nodes, cell = instance_nodes(args.core, core)
        bench_nodes, _ = instance_nodes(args.deck, bench, cell)
        if len(core_nodes) != len(bench_nodes):
            raise SystemExit(f"wiring: {core} has {len(core_nodes)} ports in {args.core}, "
                             f"{bench} {len(bench_nodes)} in {args.deck}")
        maps.append((core, bench, dict(zip(core_nodes, bench_nodes))))
        print(f"wiring: {core} ({cell}) as {bench}")
    fixed = {}
    for item in args.net:
        net, _, node = item.partition("=")
        if not node:
            raise SystemExit(f"wiring: {item!r} is not CORE_NET=NODE")
        fixed[net.lower()] = node.lower()
    wires = bench_wiring(caps, maps, fixed)
    if not wires:
        raise SystemExit("wiring: no capacitor of the extraction is on a mapped instance")
    total = {}
    for (n1, n2), value in wires.items():
        for n in (n1, n2):
            if n != "0":
                total[n] = total.get(n, 0.0) + value
    lines = [f"* the drawn core's wiring in {args.deck}: generated by layout/wiring.py from "
             f"{args.extracted} (do not edit)",
             "* " + " ".join(args.maps + [f"--net {n}" for n in args.net]),
             "* a capacitor to a net outside the mapped instances is taken to ground"]
    for k, ((n1, n2), value) in enumerate(sorted(wires.items())):
        lines.append(f"Cwire{k} {n1} {n2} {value:.6g}")
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    big = sorted(total.items(), key=lambda kv: -kv[1])[:6]
    print(f"wiring: wrote {args.out}: {len(wires)} capacitors, largest nets "
          + ", ".join(f"{n} {v * 1e15:.1f} fF" for n, v in big))


if __name__ == "__main__":
    main(sys.argv[1:])
