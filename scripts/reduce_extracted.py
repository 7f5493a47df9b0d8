#!/usr/bin/env python3
"""Parallel fingers of an extracted cell merged into one instance each, for faster transients.

Magic extracts every finger as its own transistor. Fingers with the same gate, bulk, pair of
diffusion nets, model, width and length are merged into one instance with mult and m set to
their count, and their diffusion areas and perimeters averaged, so that currents, charges and the
kit's mismatch (which scales with 1/sqrt(l w mult)) stay those of the fingers. Transistors whose
four terminals sit on one net carry nothing and are dropped. Capacitors are kept as they are.
The subcircuit takes the cell's name and the schematic's port order.
"""
import argparse
import re
import sys
from collections import OrderedDict

SIZE_KEYS = ("w", "l")
AREA_KEYS = ("ad", "as", "pd", "ps")


def joined_lines(text):
    """The netlist's lines with their continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def number(text):
    """A SPICE number with Magic's suffixes (k, u, n, p, f, m, meg)."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[kmunpf])?", text.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = {None: 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
             "meg": 1e6}[match.group(2).lower() if match.group(2) else None]
    return float(match.group(1)) * scale


def transistor(line):
    """(name, drain, gate, source, bulk, model, parameters) of an X line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx":
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    if "fet" not in model:
        return None
    parameters = {}
    for item in fields[6:]:
        if "=" not in item:
            raise ValueError(f"unreadable parameter {item!r} in {line!r}")
        key, value = item.split("=", 1)
        parameters[key.lower()] = number(value)
    for key in SIZE_KEYS:
        if key not in parameters:
            raise ValueError(f"transistor without {key}: {line!r}")
    return name, drain, gate, source, bulk, model, parameters


def reduce(text, cell, ports):
    header = None
    body = []
    groups = OrderedDict()
    nets = set()
    dropped = 0
    for line in joined_lines(text):
        if line.lower().startswith(".subckt"):
            if header is not None:
                raise ValueError("more than one subcircuit")
            header = line
            continue
        if line.lower().startswith(".ends") or not line.strip() or line.startswith("*"):
            continue
        device = transistor(line)
        if device is None:
            body.append(line)
            nets.update(line.split()[1:3])
            continue
        name, drain, gate, source, bulk, model, parameters = device
        nets.update((drain, gate, source, bulk))
        if drain == gate == source == bulk:
            dropped += 1
            continue
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends) + tuple(round(parameters[k], 6) for k in SIZE_KEYS)
        swapped = (drain, source) != ends
        count = parameters.get("m", 1.0)
        group = groups.setdefault(key, {"count": 0.0, **{k: 0.0 for k in AREA_KEYS}})
        group["count"] += count
        group["ad"] += count * parameters.get("as" if swapped else "ad", 0.0)
        group["as"] += count * parameters.get("ad" if swapped else "as", 0.0)
        group["pd"] += count * parameters.get("ps" if swapped else "pd", 0.0)
        group["ps"] += count * parameters.get("pd" if swapped else "ps", 0.0)
    if header is None:
        raise ValueError("no subcircuit in the extracted netlist")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"ports not in the extracted netlist: {' '.join(missing)}")

    out = [f"* {cell}: Magic's extraction with parallel fingers merged by scripts/reduce_extracted.py",
           f".subckt {cell} {' '.join(ports)}"]
    for index, (key, group) in enumerate(groups.items()):
        model, gate, bulk, (drain, source), w, l = key
        count = group["count"]
        areas = " ".join(f"{k}={group[k] / count:.6g}" for k in AREA_KEYS)
        multiple = f"{count:.6g}"
        out.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={w:.6g} l={l:.6g} {areas} "
                   f"mult={multiple} m={multiple}")
    out.extend(body)
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n", len(groups), dropped


def schematic_ports(path, cell):
    for line in joined_lines(open(path).read()):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise ValueError(f"no .subckt {cell} in {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="Magic's flat extraction of the cell")
    parser.add_argument("schematic", help="the cell's schematic netlist, for its name and ports")
    parser.add_argument("output")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    try:
        ports = schematic_ports(args.schematic, args.cell)
        text, kept, dropped = reduce(open(args.extracted).read(), args.cell, ports)
    except (OSError, ValueError) as error:
        print(f"reduce_extracted: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"{args.cell}: {kept} transistor instances, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
