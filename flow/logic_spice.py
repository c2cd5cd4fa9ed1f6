#!/usr/bin/env python3
import argparse
import collections
import os
import pathlib
import re
import sys

CELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")
ALIAS_OHMS = "1m"  # joins two ports that synthesis merged into one net

# A net that clocks more than CLOCK_FANOUT cells gets one strong kit buffer in
# front of their clock pins. It stands in for the clock tree that the layout
# flow builds: unbuffered, the gated clock of the sequencer reaches its 117
# flip-flops with 1.7 ns edges and the state register races through.
CLOCK_PIN = "CLK"
CLOCK_FANOUT = 16
CLOCK_BUFFER = ("sg13g2_buf_16", "A", "X")

# The asynchronous clear (RST_N and EN) gets the same, standing in for the
# flow's buffering of a high-fanout net. Released through one sg13g2_and2_1 into
# 117 clear pins, it stopped the cell deck with timestep too small.
CLEAR_PIN = "RESET_B"

IDENTIFIER = r"(?:\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(r"\s*(" + IDENTIFIER + r")\s*(?:\[\s*(\d+)\s*\])?\s*$")
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s+)?(" + IDENTIFIER + r")\s*;", re.M)
INSTANCE = re.compile(r"^\s*(\w+)\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(([^()]*)\)")
ASSIGN = re.compile(r"^\s*assign\s+([^=;]+?)\s*=\s*([^;]+?)\s*;", re.M)


class NetlistError(Exception):
    pass


def spice_name(name, bit):
    name = name.strip().lstrip("\\")
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if bit is None else f"{name}{bit}"


def parse_net(text):
    match = NET.match(text)
    if not match:
        raise NetlistError(f"unsupported net expression '{text.strip()}'")
    bit = match.group(2)
    return spice_name(match.group(1), None if bit is None else int(bit))


def parse_verilog(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise NetlistError(f"expected one module in the gate netlist, found {len(modules)}")
    module, header, body = modules[0]

    # PORTS, MSB FIRST
    widths = {}
    directions = {}
    for kind, msb, lsb, name in DECLARATION.findall(body):
        name = name.strip()
        if kind != "wire":
            directions[name] = kind
            widths[name] = None if msb == "" else (int(msb), int(lsb))
    ports = []
    for name in (part.strip() for part in header.split(",")):
        if name not in directions:
            raise NetlistError(f"port '{name}' has no direction")
        if widths[name] is None:
            ports.append(spice_name(name, None))
        else:
            msb, lsb = widths[name]
            step = -1 if msb >= lsb else 1
            ports += [spice_name(name, bit) for bit in range(msb, lsb + step, step)]
    if len(set(ports)) != len(ports):
        raise NetlistError("two ports map to the same SPICE name")

    # CELLS
    instances = []
    for cell, instance, pins in INSTANCE.findall(body):
        if cell in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        connections = {pin: parse_net(net) for pin, net in PIN.findall(pins)}
        if not connections:
            raise NetlistError(f"instance '{instance.strip()}' of {cell} has no named pins")
        instances.append((cell, spice_name(instance, None), connections))
    if not instances:
        raise NetlistError("the gate netlist holds no cells")

    # ALIASES
    aliases = []
    for left, right in ASSIGN.findall(body):
        if re.search(r"'[bhd]", right):
            raise NetlistError(f"constant in 'assign {left} = {right}'; synthesis must map it to a tie cell")
        aliases.append((parse_net(left), parse_net(right)))
    return module, ports, instances, aliases


def parse_cells(text):
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "lines": [line]}
        elif name is not None:
            cells[name]["lines"].append(line)
            if words[0].lower() == ".ends":
                name = None
    if not cells:
        raise NetlistError("no .subckt in the standard-cell SPICE")
    return cells


def resolve(aliases, ports):
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in aliases:
        first, second = find(left), find(right)
        if first == second:
            continue
        # A port name must survive as the name of its net.
        if second in ports and first not in ports:
            first, second = second, first
        parent[second] = first

    joined = [(find(port), port) for port in ports if find(port) != port]
    return find, joined


def buffer_nets(instances, pin, kind):
    """Instances with a buffer between every net that drives more than CLOCK_FANOUT of pin and those pins."""
    fanout = collections.Counter(pins[pin] for _, _, pins in instances if pin in pins)
    heavy = sorted(net for net, count in fanout.items() if count > CLOCK_FANOUT)
    taken = {net for _, _, pins in instances for net in pins.values()}
    clash = [net for net in heavy if f"{net}_buffered" in taken]
    if clash:
        raise NetlistError(f"net {clash[0]}_buffered exists already")
    buffered = []
    for cell, instance, pins in instances:
        if pins.get(pin) in heavy:
            pins = dict(pins, **{pin: f"{pins[pin]}_buffered"})
        buffered.append((cell, instance, pins))
    cell, source, drain = CLOCK_BUFFER
    for net in heavy:
        buffered.append((cell, f"{kind}_buffer_{net}", {source: net, drain: f"{net}_buffered"}))
    return buffered


def buffer_clocks(instances):
    """Instances with a clock buffer between every heavily loaded clock net and its clock pins."""
    return buffer_nets(instances, CLOCK_PIN, "clock")


def buffer_clears(instances):
    """Instances with a buffer between every heavily loaded clear net and its clear pins."""
    return buffer_nets(instances, CLEAR_PIN, "clear")


def subcircuit(module, ports, instances, aliases, cells):
    find, joined = resolve(aliases, ports)
    instances = buffer_clears(buffer_clocks(instances))
    used = sorted({cell for cell, _, _ in instances})
    missing = [cell for cell in used if cell not in cells]
    if missing:
        raise NetlistError(f"cells missing from the standard-cell SPICE: {', '.join(missing)}")

    lines = [f"* {module} from the kit's standard cells, written by flow/logic_spice.py", ""]
    lines.append("* STANDARD CELLS")
    for cell in used:
        lines += cells[cell]["lines"]
    lines += ["", "* SEQUENCER", f".subckt {module} {' '.join(ports)} {' '.join(SUPPLIES)}"]
    for cell, instance, connections in instances:
        nodes = []
        for pin in cells[cell]["ports"]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in connections:
                nodes.append(find(connections[pin]))
            else:
                raise NetlistError(f"pin {pin} of {cell} instance {instance} is unconnected")
        extra = set(connections) - set(cells[cell]["ports"])
        if extra:
            raise NetlistError(f"{cell} instance {instance} names pins the cell lacks: {', '.join(sorted(extra))}")
        lines.append(f"x{instance} {' '.join(nodes)} {cell}")
    for index, (net, port) in enumerate(joined):
        lines.append(f"ralias{index} {net} {port} {ALIAS_OHMS}")
    lines += [f".ends {module}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(
        description="Write the synthesised sequencer as a SPICE subcircuit of the kit's standard cells.")
    parser.add_argument("verilog", nargs="?", default="build/logic/caldac_seq.v")
    parser.add_argument("output", nargs="?", default="build/logic/caldac_seq.spice")
    parser.add_argument("--cells", help="standard-cell SPICE (default: the kit's, under $PDK_ROOT)")
    arguments = parser.parse_args()

    cells_path = arguments.cells
    if cells_path is None:
        if "PDK_ROOT" not in os.environ:
            raise NetlistError("PDK_ROOT is not set")
        cells_path = pathlib.Path(os.environ["PDK_ROOT"]) / CELL_SPICE
    for path in (pathlib.Path(arguments.verilog), pathlib.Path(cells_path)):
        if not path.is_file():
            raise NetlistError(f"{path}: missing")

    module, ports, instances, aliases = parse_verilog(pathlib.Path(arguments.verilog).read_text())
    cells = parse_cells(pathlib.Path(cells_path).read_text())
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(subcircuit(module, ports, instances, aliases, cells))


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"logic_spice: {error}", file=sys.stderr)
        sys.exit(1)
