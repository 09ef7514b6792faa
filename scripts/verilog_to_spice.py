#!/usr/bin/env python3
# ==============================================================================
# verilog_to_spice.py  generates a SPICE subcircuit from a gate netlist
# ==============================================================================
"""Gate netlist on the kit's standard cells to one SPICE subcircuit."""

import argparse
import re
import sys
from pathlib import Path

# Cells of the flow that the kit's SPICE does not hold
PHYSICAL_ONLY = re.compile(r"(?i)_(fill|tap|tapcell|decap|antenna|filler)\w*$")
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD", "1'h0": "VSS", "1'h1": "VDD"}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
def read_cell_pins(paths):
    """The pin order of every .subckt in the kit's SPICE files, and whether it holds a device."""
    pins, empty = {}, set()
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
            name = match.group(1).lower()
            pins[name] = [word for word in match.group(2).split() if "=" not in word]
            devices = [line for line in match.group(3).split("\n") if line.strip() and not line.lstrip().startswith("*")]
            if not devices:
                empty.add(name)
    if not pins:
        raise NetlistError("no .subckt found in " + ", ".join(map(str, paths)))
    return pins, empty


def read_outputs(paths):
    """The output pins of every cell in Liberty files."""
    outputs = {}
    for path in paths:
        text = Path(path).read_text(errors="replace")
        for block in re.split(r"\n\s*cell\s*\(", text)[1:]:
            name = re.match(r'\s*"?([\w$]+)"?\s*\)', block)
            if not name:
                raise NetlistError(f"cannot read a cell name in {path}")
            pins = re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{[^{}]*?\bdirection\s*:\s*"?(\w+)', block)
            outputs[name.group(1).lower()] = {pin.upper() for pin, direction in
                                              (match.groups() for match in pins) if direction == "output"}
    if not outputs:
        raise NetlistError("no cell found in " + ", ".join(map(str, paths)))
    return outputs


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------
def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)


def tokens_of(text):
    pattern = re.compile(r"\\\S+|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|[A-Za-z_][\w$]*|\d+|[()\[\]{},;.:=]")
    position = 0
    for match in pattern.finditer(text):
        skipped = text[position:match.start()]
        if skipped.strip():
            raise NetlistError(f"cannot read {skipped.strip()[:40]!r}")
        position = match.end()
        yield match.group(0)
    if text[position:].strip():
        raise NetlistError(f"cannot read {text[position:].strip()[:40]!r}")


def read_module(text, top):
    """Ports, declared buses, cell instances and assigns of one module."""
    words = list(tokens_of(strip_comments(text)))
    modules = [index for index, word in enumerate(words) if word == "module"]
    start = next((index for index in modules if words[index + 1] == top), None)
    if start is None:
        raise NetlistError(f"no module {top}")
    end = words.index("endmodule", start)
    body = words[start + 2:end]

    statements, current = [], []
    for word in body:
        current.append(word)
        if word == ";":
            statements.append(current[:-1])
            current = []

    header = statements.pop(0)
    ports = [word for word in header if word not in "(),"]
    buses, instances, assigns = {}, [], []
    for statement in statements:
        keyword = statement[0]
        if keyword in ("input", "output", "inout", "wire"):
            width = None
            rest = statement[1:]
            if rest and rest[0] == "[":
                width = (int(rest[1]), int(rest[3]))
                rest = rest[5:]
            for name in (word for word in rest if word != ","):
                if width:
                    buses[name] = width
        elif keyword == "assign":
            equal = statement.index("=")
            assigns.append((statement[1:equal], statement[equal + 1:]))
        else:
            instances.append(read_instance(statement))
    return ports, buses, instances, assigns


def read_instance(statement):
    cell, name, rest = statement[0], statement[1], statement[2:]
    if not rest or rest[0] != "(" or rest[-1] != ")":
        raise NetlistError(f"instance {name} of {cell} is not written with named pins")
    inner, pins, index = rest[1:-1], {}, 0
    while index < len(inner):
        if inner[index] == ",":
            index += 1
            continue
        if inner[index] != "." or index + 2 >= len(inner) or inner[index + 2] != "(":
            raise NetlistError(f"instance {name} of {cell}: expected .PIN(net)")
        depth, stop = 0, index + 2
        while True:
            if stop >= len(inner):
                raise NetlistError(f"instance {name} of {cell}: unbalanced parentheses")
            depth += {"(": 1, ")": -1}.get(inner[stop], 0)
            if depth == 0:
                break
            stop += 1
        pins[inner[index + 1]] = inner[index + 3:stop]
        index = stop + 1
    return cell, name, pins


def net_name(words, buses):
    """One SPICE node for a net reference: a name, a bus bit or a constant."""
    if not words:
        return None
    if len(words) == 1 and words[0] in CONSTANTS:
        return CONSTANTS[words[0]]
    if words[0] == "{":
        raise NetlistError(f"a concatenation on a single-bit pin: {' '.join(words)}")
    name = words[0].lstrip("\\")
    if len(words) == 4 and words[1] == "[" and words[3] == "]":
        return f"{name}[{words[2]}]"
    if len(words) == 1:
        if name in buses and buses[name][0] != buses[name][1]:
            raise NetlistError(f"the whole bus {name} on a single-bit pin")
        return name
    raise NetlistError(f"cannot read the net {' '.join(words)}")


def spice_node(name):
    node = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^\w]", "_", node)


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------
def convert(verilog, top, kit, ports, supplies, subckt, source, outputs=None):
    cell_pins, empty = kit
    module_ports, buses, instances, assigns = read_module(verilog, top)
    wanted = {port.lower(): port for port in ports}
    missing = [port for port in module_ports if port.lower() not in wanted]
    extra = [port for port in ports if port.lower() not in {name.lower() for name in module_ports}]
    if missing or extra:
        raise NetlistError(f"ports differ from the module: missing {missing}, unknown {extra}")

    # Joined nets keep the port name, so an assign never needs a source.
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    def join(first, second):
        first, second = find(first), find(second)
        if first == second:
            return
        fixed = {port.lower() for port in module_ports} | {supply.lower() for supply in supplies}
        if first.lower() in fixed and second.lower() in fixed:
            raise NetlistError(f"the assign joins two ports, {first} and {second}")
        if second.lower() in fixed:
            first, second = second, first
        parent[second] = first

    for left, right in assigns:
        join(net_name(left, buses), net_name(right, buses))

    def node_of(name):
        found = find(name)
        return wanted.get(found.lower(), spice_node(found))

    lines, dropped, used, open_outputs = [], {}, set(), []
    for cell, name, pins in instances:
        key = cell.lower()
        if key not in cell_pins:
            if PHYSICAL_ONLY.search(cell):
                dropped[cell] = dropped.get(cell, 0) + 1
                continue
            raise NetlistError(f"instance {name}: the kit has no SPICE for {cell}")
        if key in empty:
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        order = cell_pins[key]
        given = {pin.upper(): net for pin, net in pins.items()}
        unknown = [pin for pin in pins if pin.upper() not in {word.upper() for word in order}]
        if unknown:
            raise NetlistError(f"instance {name} of {cell} has pins {unknown} that the kit's cell lacks")
        nodes = []
        for pin in order:
            if pin.upper() in {supply.upper() for supply in supplies}:
                nodes.append(pin.upper())
                continue
            net = net_name(given.get(pin.upper(), []), buses)
            if net is None and outputs is not None and pin.upper() in outputs.get(key, set()):
                # An output left open (a clock tree's dummy load) gets a node of its own.
                bare = name.lstrip("\\")
                net = f"{bare}_{pin}_open"
                open_outputs.append(f"{bare}/{pin}")
            if net is None:
                raise NetlistError(f"instance {name} of {cell}: pin {pin} is not connected")
            nodes.append(node_of(net))
        instance = "X" + spice_node(name.lstrip("\\")).lstrip("_")
        while instance.lower() in used:
            instance += "_"
        used.add(instance.lower())
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    if not lines:
        raise NetlistError(f"module {top} holds no cell")
    header = [
        "* " + "=" * 78,
        f"* {subckt}.spice  {top} on the kit's standard cells",
        "* " + "=" * 78,
        f"* Generated by scripts/verilog_to_spice.py from {source}. Do not edit.",
    ]
    if dropped:
        header.append("* Dropped physical-only cells: " + ", ".join(f"{cell} x{count}" for cell, count in sorted(dropped.items())))
    if open_outputs:
        header.append("* Open outputs: " + ", ".join(open_outputs))
    return header, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("verilog", help="gate netlist")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--cells", required=True, nargs="+", help="the kit's cell SPICE files")
    parser.add_argument("--liberty", nargs="+", help="Liberty files giving pin directions, so that open outputs pass")
    parser.add_argument("--ports", required=True, help="subcircuit port order, signals only")
    parser.add_argument("--supplies", default="VDD VSS", help="supply pins, appended to the ports")
    parser.add_argument("--name", help="subcircuit name (default: the module's)")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    ports, supplies = args.ports.split(), args.supplies.split()
    subckt = args.name or args.top
    try:
        outputs = read_outputs(args.liberty) if args.liberty else None
        header, lines = convert(Path(args.verilog).read_text(), args.top, read_cell_pins(args.cells),
                                ports, supplies, subckt, args.verilog, outputs)
    except (NetlistError, OSError, ValueError, IndexError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    text = header + [""]
    text += [f".include {path}" for path in args.cells]
    text += ["", f".subckt {subckt} {' '.join(ports + supplies)}"] + lines + [f".ends {subckt}", ""]
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(text))
    print(f"verilog_to_spice: {len(lines)} cells in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
