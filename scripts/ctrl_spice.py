#!/usr/bin/env python3
"""SPICE netlist of the synthesised controller: kit cells in the kit's port order, with estimated wire loads."""
import argparse
import json
import re
import sys
from pathlib import Path

GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPB", "VPWR")


def kit_subcircuits(text):
    """Each .subckt of the kit's SPICE by name, with its ports and text."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n.*?^\.ends\b[^\n]*", text):
        found[match[1].lower()] = (match[1], match[2].split(), match[0])
    return found


def wire_load(liberty_text):
    """Capacitance per um and the fanout-to-length table of the Liberty's default wire-load model."""
    default = re.search(r'default_wire_load\s*:\s*"?(\w+)"?', liberty_text)
    if not default:
        raise ValueError("the Liberty has no default_wire_load")
    block = re.search(r'wire_load\s*\(\s*"?%s"?\s*\)\s*\{(.*?)\}' % re.escape(default[1]), liberty_text, re.S)
    if not block:
        raise ValueError(f"the Liberty has no wire_load {default[1]}")
    unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', liberty_text)
    scale = {"ff": 1e-15, "pf": 1e-12}.get(unit[2].lower()) if unit else None
    if scale is None:
        raise ValueError("the Liberty's capacitive_load_unit is missing or unknown")
    capacitance = float(re.search(r"capacitance\s*:\s*([\d.eE+-]+)", block[1])[1]) * float(unit[1]) * scale
    slope = float(re.search(r"slope\s*:\s*([\d.eE+-]+)", block[1])[1])
    table = re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([\d.eE+-]+)\s*\)", block[1])
    lengths = {int(fanout): float(length) for fanout, length in table}
    if not lengths:
        raise ValueError(f"wire_load {default[1]} has no fanout_length table")
    return capacitance, slope, lengths


def wire_capacitance(fanout, capacitance, slope, lengths):
    """Estimated wire capacitance of a net; beyond the table the length grows by the slope."""
    if fanout <= 0:
        return 0.0
    if fanout in lengths:
        return capacitance * lengths[fanout]
    last = max(lengths)
    return capacitance * (lengths[last] + slope * (fanout - last))


def port_nodes(module):
    """Node name and direction of each port bit, buses MSB first (entry[1] is entry1), and the node of each bit."""
    ports, bit_node = [], {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            named = [(name, bits[0])]
        else:
            offset, upto = port.get("offset", 0), port.get("upto", 0)
            named = [(f"{name}{offset + (len(bits) - 1 - index if upto else index)}", bit)
                     for index, bit in enumerate(bits)]
            named.sort(key=lambda item: -int(item[0][len(name):]))
        for node, bit in named:
            ports.append((node, port["direction"]))
            if isinstance(bit, int):
                bit_node.setdefault(bit, node)
    return ports, bit_node


def clock_pins(liberty_text):
    """The pins of each cell that the Liberty marks as clocks."""
    found = {}
    heads = list(re.finditer(r'(?m)^\s*cell\s*\(\s*"?([\w]+)"?\s*\)\s*\{', liberty_text))
    for head, following in zip(heads, heads[1:] + [None]):
        body = liberty_text[head.end():following.start() if following else len(liberty_text)]
        pins = re.findall(r'pin\s*\(\s*"?(\w+)"?\s*\)\s*\{([^{}]*)', body)
        clocks = {pin for pin, attributes in pins if re.search(r'\bclock\s*:\s*"?true"?', attributes)}
        if clocks:
            found[head[1].lower()] = clocks
    return found


def clock_tree(instances, clocks, buffer, limit):
    """Split every clock net with more than limit sinks into balanced groups, each behind a buffer of its own.

    Synthesis leaves the gated clock on one weak gate driving every register, and its slow edge then lets fast
    registers race slow ones at transistor level, so a plain tree stands in for the one the flow would build."""
    sinks = {}
    for index, (_, kind, pins) in enumerate(instances):
        for pin, net in pins.items():
            if pin in clocks.get(kind.lower(), ()):
                sinks.setdefault(net, []).append((index, pin))
    for net, loads in sorted(sinks.items()):
        level = 0
        while len(loads) > limit:
            groups = -(-len(loads) // limit)
            buffers = []
            for group in range(groups):
                branch = f"{net}_tree{level}_{group}"
                for index, pin in loads[group::groups]:
                    instances[index][2][pin] = branch
                instances.append((f"tree_{net}_{level}_{group}", buffer, {"A": net, "X": branch}))
                buffers.append((len(instances) - 1, "A"))
            loads, level = buffers, level + 1


def convert(design, kit_text, liberty_text, top, defined=(), buffer="sky130_fd_sc_hd__clkbuf_4", limit=16):
    module = design["modules"].get(top)
    if module is None:
        raise ValueError(f"the netlist has no module {top}")
    kit = kit_subcircuits(kit_text)
    capacitance, slope, lengths = wire_load(liberty_text)
    ports, bit_node = port_nodes(module)

    def node(bit):
        if isinstance(bit, str):
            raise ValueError(f"a cell input is tied to the constant {bit!r}; map constants to tie cells")
        return bit_node.get(bit, f"n{bit}")

    instances, inputs = [], set()
    for name, cell in sorted(module["cells"].items(), key=lambda item: item[0]):
        kind = cell["type"]
        if kind.lower() not in kit:
            raise ValueError(f"{kind} is not a cell of the kit's SPICE")
        kit_ports = kit[kind.lower()][1]
        directions = cell.get("port_directions", {})
        label = re.sub(r"\W", "_", name.lstrip("\\$")).strip("_")
        pins = {}
        for pin, bits in cell["connections"].items():
            if pin not in kit_ports:
                raise ValueError(f"{kind} has no port {pin} in the kit's SPICE")
            if len(bits) != 1:
                raise ValueError(f"{kind} {name}: port {pin} has {len(bits)} bits")
            if pin not in directions:
                raise ValueError(f"{kind} {name}: the direction of {pin} is unknown")
            pins[pin] = node(bits[0])
            if directions[pin] == "input":
                inputs.add((len(instances), pin))
        for pin in kit_ports:
            if pin not in pins and pin not in GROUND_PINS + SUPPLY_PINS:
                if directions.get(pin, "output") != "output":
                    raise ValueError(f"{kind} {name}: input {pin} is not connected")
                pins[pin] = f"nc_{label}_{pin}"
        instances.append((label, kind, pins))
    if buffer.lower() not in kit:
        raise ValueError(f"{buffer} is not a cell of the kit's SPICE")
    before = len(instances)
    clock_tree(instances, clock_pins(liberty_text), buffer, limit)
    inputs |= {(index, "A") for index in range(before, len(instances))}

    lines, used, fanout = [], {}, {}
    for index, (label, kind, pins) in enumerate(instances):
        real, kit_ports, text = kit[kind.lower()]
        used[real.lower()] = text
        nodes = ["vss" if pin in GROUND_PINS else "vdd" if pin in SUPPLY_PINS else pins[pin] for pin in kit_ports]
        lines.append(f"x{label} {' '.join(nodes)} {real}")
        for pin, net in pins.items():
            if (index, pin) in inputs:
                fanout[net] = fanout.get(net, 0) + 1
    for port, direction in ports:
        if direction == "output":
            fanout[port] = fanout.get(port, 0) + 1

    loads = [f"cwire_{net} {net} vss {wire_capacitance(count, capacitance, slope, lengths) * 1e15:.3f}f"
             for net, count in sorted(fanout.items())]

    out = ["* lanca_ctrl synthesised to sky130_fd_sc_hd cells, written by scripts/ctrl_spice.py; do not edit"]
    skip = {name.lower() for name in defined}
    out += [text for name, text in sorted(used.items()) if name not in skip]
    out.append(f".subckt {top}_cells vdd vss {' '.join(port for port, _ in ports)}")
    out += lines
    out.append("* WIRE LOADS (ESTIMATES FROM THE LIBERTY'S DEFAULT WIRE-LOAD MODEL)")
    out += loads
    out.append(f".ends {top}_cells")
    return "\n".join(out) + "\n", len(instances)


def defined_subcircuits(path):
    text = Path(path).read_text(errors="replace")
    return re.findall(r"(?im)^\.subckt\s+(\S+)", text)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("--kit", required=True, help="the kit's SPICE of the standard cells")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--top", default="lanca_ctrl")
    parser.add_argument("--defined", action="append", default=[], help="a netlist whose subcircuits are not repeated")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        design = json.loads(Path(args.json).read_text())
        defined = [name for path in args.defined for name in defined_subcircuits(path)]
        text, count = convert(design, Path(args.kit).read_text(errors="replace"),
                              Path(args.liberty).read_text(errors="replace"), args.top, defined)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"ctrl_spice: {count} cells", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
