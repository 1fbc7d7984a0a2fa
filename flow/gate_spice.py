"""Gate-level Verilog from yosys, written as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


class NetlistError(Exception):
    pass


@dataclass
class Port:
    name: str
    direction: str
    msb: int | None = None
    lsb: int | None = None

    def bits(self):
        if self.msb is None:
            return [self.name]
        step = -1 if self.msb >= self.lsb else 1
        return [f"{self.name}[{index}]" for index in range(self.msb, self.lsb + step, step)]


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


# Kit files
def subckt_ports(text):
    """Port order of each .subckt in a SPICE library, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"a .subckt line without a name: {line!r}")
            ports[fields[1]] = [name for name in fields[2:] if "=" not in name]
    if not ports:
        raise NetlistError("the SPICE library holds no .subckt")
    return ports


def output_pins(text):
    """Output pins of each cell in a Liberty file."""
    outputs = {}
    cell = None
    pin = None
    for line in text.splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', line)
        if match:
            cell = match.group(1)
            outputs[cell] = set()
            pin = None
            continue
        match = re.match(r'\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)', line)
        if match:
            pin = match.group(1)
            continue
        match = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
        if match and cell and pin and match.group(1) == "output":
            outputs[cell].add(pin)
    if not outputs:
        raise NetlistError("the Liberty file holds no cell")
    return outputs


# Gate-level Verilog
def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def _statements(body):
    """Split a module body at semicolons that lie outside escaped identifiers."""
    statements = []
    current = []
    escaped = False
    for char in body:
        if escaped:
            current.append(char)
            if char.isspace():
                escaped = False
            continue
        if char == "\\":
            escaped = True
            current.append(char)
        elif char == ";":
            statements.append("".join(current).strip())
            current = []
        else:
            current.append(char)
    tail = "".join(current).strip()
    if tail:
        statements.append(tail)
    return [statement for statement in statements if statement]


def _net(text):
    text = text.strip()
    if re.fullmatch(r"\d+'[bh][01]", text):
        return "1" if text.endswith("1") else "0"
    match = re.fullmatch(rf"({IDENTIFIER})\s*(?:\[(\d+)\])?", text)
    if not match:
        raise NetlistError(f"cannot read the net {text!r}")
    name = match.group(1)
    if match.group(2) is not None:
        name = f"{name}[{match.group(2)}]"
    return name


def parse_verilog(text):
    """The one module of a flat gate-level netlist from yosys write_verilog -noattr."""
    text = _strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, header, body = modules[0]
    module = Module(name)
    order = [item.strip() for item in header.split(",") if item.strip()]
    declared = {}

    for statement in _statements(body):
        keyword = statement.split(None, 1)[0]
        if keyword in ("input", "output", "inout"):
            match = re.fullmatch(rf"(\w+)\s*(?:\[(\d+):(\d+)\])?\s*({IDENTIFIER})", statement)
            if not match:
                raise NetlistError(f"cannot read the declaration {statement!r}")
            msb = int(match.group(2)) if match.group(2) else None
            lsb = int(match.group(3)) if match.group(3) else None
            declared[match.group(4)] = Port(match.group(4), keyword, msb, lsb)
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, re.DOTALL)
            if not match:
                raise NetlistError(f"cannot read {statement!r}")
            module.assigns.append((_net(match.group(1)), _net(match.group(2))))
        else:
            match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, re.DOTALL)
            if not match:
                raise NetlistError(f"cannot read {statement[:80]!r}")
            pins = {}
            for pin, net in re.findall(rf"\.(\w+)\s*\(\s*((?:\\\S+\s|[^()])*?)\s*\)", match.group(3)):
                if pin in pins:
                    raise NetlistError(f"pin {pin} of {match.group(2)} is connected twice")
                pins[pin] = _net(net) if net.strip() else None
            if "." in match.group(3) and not pins:
                raise NetlistError(f"cannot read the connections of {match.group(2)}")
            module.instances.append(Instance(match.group(1), match.group(2), pins))

    for port in order:
        if port not in declared:
            raise NetlistError(f"port {port} has no direction")
        module.ports.append(declared[port])
    return module


# SPICE
def _node(net, port_bits):
    if net in port_bits:
        return port_bits[net]
    name = net.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


# yosys write_spice lists pins in the Liberty's order and leaves out the power pins, so its
# instances do not match the kit's subcircuits. We connect every pin by name instead.
def write_spice(module, cell_ports, cell_outputs, supply="VDD", ground="VSS"):
    """The module as one .subckt: its ports (vectors most significant bit first), then supply and ground."""
    port_bits = {}
    for port in module.ports:
        for bit in port.bits():
            port_bits[bit] = re.sub(r"\[(\d+)\]$", r"\1", bit)
    if len(set(port_bits.values())) != len(port_bits):
        raise NetlistError("two port bits share a SPICE name")

    # assign statements join nets; a port bit or a constant names the joined net
    alias = {}

    def find(net):
        while alias.get(net, net) != net:
            net = alias[net]
        return net

    for left, right in module.assigns:
        a, b = find(left), find(right)
        if a == b:
            continue
        if {a, b} <= set(port_bits) | {"0", "1"}:
            raise NetlistError(f"assign joins {left} and {right}, two ports or constants")
        if b in port_bits or b in ("0", "1"):
            alias[a] = b
        else:
            alias[b] = a

    rails = {"1": supply, "0": ground}
    nodes = {}

    def node(net):
        net = find(net)
        if net in rails:
            return rails[net]
        name = _node(net, port_bits)
        if nodes.setdefault(name, net) != net:
            raise NetlistError(f"nets {nodes[name]} and {net} both become {name}")
        return name

    lines = [f".subckt {module.name} " + " ".join(port_bits.values()) + f" {supply} {ground}"]
    for instance in module.instances:
        if instance.cell not in cell_ports:
            raise NetlistError(f"cell {instance.cell} ({instance.name}) has no SPICE subcircuit")
        order = cell_ports[instance.cell]
        unknown = set(instance.pins) - set(order)
        if unknown:
            raise NetlistError(f"{instance.name} connects {', '.join(sorted(unknown))}, "
                               f"which {instance.cell} does not have")
        label = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance.name.lstrip("\\"))
        connections = []
        for pin in order:
            if pin in SUPPLY_PINS:
                connections.append(supply if SUPPLY_PINS[pin] == "supply" else ground)
            elif instance.pins.get(pin) is not None:
                connections.append(node(instance.pins[pin]))
            elif pin in cell_outputs.get(instance.cell, ()):
                connections.append(f"{label}_{pin}_open")
            else:
                raise NetlistError(f"input {pin} of {instance.name} ({instance.cell}) is not connected")
        lines.append(f"{label} " + " ".join(connections) + f" {instance.cell}")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice_library", type=Path)
    parser.add_argument("liberty", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    for path in (arguments.verilog, arguments.spice_library, arguments.liberty):
        if not path.is_file():
            raise NetlistError(f"{path} is missing")

    module = parse_verilog(arguments.verilog.read_text())
    text = write_spice(module, subckt_ports(arguments.spice_library.read_text()),
                       output_pins(arguments.liberty.read_text()))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(f"* {module.name} as sky130_fd_sc_hd cells, from {arguments.verilog.name}\n" + text)
    print(f"{arguments.output}: {len(module.instances)} cells")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
