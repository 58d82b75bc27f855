#!/usr/bin/env python3
# ==============================================================================
# verilog_to_spice.py    Mapped Verilog netlist to a SPICE subcircuit
# ==============================================================================

import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_NETS = ("vdd", "vss")

KIT_DIR = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
KIT_CELLS = os.path.join(KIT_DIR, "spice", "sky130_fd_sc_hd.spice")
KIT_PINS = os.path.join(KIT_DIR, "verilog", "sky130_fd_sc_hd__blackbox.v")


class MappingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cell data
# ------------------------------------------------------------------------------

def read_cell_ports(path):
    ports = {}
    name = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                ports[name] = [word for word in words[2:] if "=" not in word]
            elif words[0] == "+" and name is not None and ports.get(name) is not None:
                ports[name].extend(word for word in words[1:] if "=" not in word)
            else:
                name = None
    return ports


def read_pin_directions(path):
    directions = {}
    module = None
    with open(path) as handle:
        text = re.sub(r"/\*.*?\*/", "", handle.read(), flags=re.S)
    for line in text.splitlines():
        line = line.split("//")[0].strip()
        match = re.match(r"module\s+(\S+)", line)
        if match:
            module = match.group(1).rstrip("(")
            directions[module] = {}
            continue
        if line.startswith("endmodule"):
            module = None
            continue
        match = re.match(r"(input|output|inout)\s+(.*);", line)
        if match and module is not None:
            for pin in match.group(2).split(","):
                directions[module][pin.strip()] = match.group(1)
    return directions


# ------------------------------------------------------------------------------
# Lexer
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=~&|^!?#+\-*/<>])
""", re.S | re.X)


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise MappingError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind not in ("space", "comment", "attribute"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def error(self, message):
        line = self.tokens[min(self.index, len(self.tokens) - 1)][2] if self.tokens else 1
        raise MappingError(f"{self.source}:{line}: {message}")

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", 0)

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            self.error("unexpected end of file")
        if value is not None and token[1] != value:
            self.error(f"expected {value!r}, found {token[1]!r}")
        if kind is not None and token[0] != kind:
            self.error(f"expected a {kind}, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] != "end":
            self.index += 1
            return True
        return False

    def modules(self):
        found = []
        while self.peek()[0] != "end":
            found.append(self.module())
        return found

    def module(self):
        self.take("module")
        module = {"name": self.take(kind="name")[1], "ports": [], "nets": {},
                  "directions": {}, "assigns": [], "instances": []}
        if self.accept("#"):
            self.error("parameterised modules are not supported")
        if self.accept("("):
            if not self.accept(")"):
                module["ports"].append(self.take(kind="name")[1])
                while self.accept(","):
                    module["ports"].append(self.take(kind="name")[1])
                self.take(")")
        self.take(";")

        while not self.accept("endmodule"):
            token = self.peek()
            if token[0] == "end":
                self.error(f"module {module['name']} has no endmodule")
            if token[1] in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif token[1] == "assign":
                self.assignment(module)
            elif token[0] == "name" and token[1] not in ("reg", "always", "initial", "parameter", "localparam"):
                self.instance(module)
            else:
                self.error(f"unsupported statement {token[1]!r}")
        return module

    def range(self):
        if not self.accept("["):
            return None
        msb = int(self.take(kind="number")[1])
        self.take(":")
        lsb = int(self.take(kind="number")[1])
        self.take("]")
        return msb, lsb

    def declaration(self, module):
        kind = self.take()[1]
        self.accept("wire")
        if self.peek()[1] == "reg":
            self.error("reg declarations are not supported in a mapped netlist")
        bits = self.range()
        names = [self.take(kind="name")[1]]
        while self.accept(","):
            names.append(self.take(kind="name")[1])
        self.take(";")
        for name in names:
            previous = module["nets"].get(name)
            if previous is not None and previous != bits:
                self.error(f"net {name} is declared twice with different widths")
            module["nets"][name] = bits
            if kind != "wire":
                module["directions"][name] = kind

    def reference(self):
        token = self.peek()
        if token[0] == "constant" or token[0] == "number":
            self.error(f"constant {token[1]} cannot be expressed, map constants to tie cells")
        if token[1] == "{":
            self.error("concatenations are not supported")
        name = self.take(kind="name")[1]
        index = None
        if self.accept("["):
            index = int(self.take(kind="number")[1])
            if self.peek()[1] == ":":
                self.error(f"part select of {name} is not supported")
            self.take("]")
        return name, index, token[2]

    def assignment(self, module):
        self.take("assign")
        target = self.reference()
        self.take("=")
        value = self.reference()
        if self.peek()[1] != ";":
            self.error(f"assign to {target[0]} is not a plain connection")
        self.take(";")
        module["assigns"].append((target, value))

    def instance(self, module):
        cell, line = self.take(kind="name")[1:]
        if self.peek()[1] == "#":
            self.error(f"parameters on {cell} are not supported")
        name = self.take(kind="name")[1]
        self.take("(")
        connections = {}
        if not self.accept(")"):
            while True:
                if self.peek()[1] != ".":
                    self.error(f"instance {name} must connect its pins by name")
                self.take(".")
                pin = self.take(kind="name")[1]
                self.take("(")
                reference = None if self.peek()[1] == ")" else self.reference()
                self.take(")")
                if pin in connections:
                    self.error(f"pin {pin} of {name} is connected twice")
                connections[pin] = reference
                if not self.accept(","):
                    break
            self.take(")")
        self.take(";")
        module["instances"].append({"cell": cell, "name": name, "pins": connections, "line": line})


# ------------------------------------------------------------------------------
# Net naming
# ------------------------------------------------------------------------------

def bit_names(name, bits):
    if bits is None:
        return [(name, None)]
    msb, lsb = bits
    step = -1 if msb >= lsb else 1
    return [(name, index) for index in range(msb, lsb + step, step)]


def spice_name(net):
    name, index = net
    text = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if index is not None:
        text = f"{text}_{index}"
    return text


class Nets:
    def __init__(self, module, source):
        self.module = module
        self.source = source
        self.parent = {}
        for name, bits in module["nets"].items():
            for net in bit_names(name, bits):
                self.parent[net] = net

    def resolve(self, reference):
        name, index, line = reference
        if name not in self.module["nets"]:
            raise MappingError(f"{self.source}:{line}: net {name} is not declared")
        bits = self.module["nets"][name]
        if bits is None:
            if index is not None:
                raise MappingError(f"{self.source}:{line}: {name} is a single bit and cannot be indexed")
            return (name, None)
        if index is None:
            if bits[0] == bits[1]:
                return (name, bits[0])
            raise MappingError(f"{self.source}:{line}: bus {name} cannot connect to a single pin")
        if index not in (net[1] for net in bit_names(name, bits)):
            raise MappingError(f"{self.source}:{line}: {name}[{index}] is out of range")
        return (name, index)

    def find(self, net):
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(second)] = self.find(first)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def convert(text, source, cell_ports, pin_directions, top=None):
    modules = Parser(tokenize(text, source), source).modules()
    if not modules:
        raise MappingError(f"{source}: no module found")
    names = [module["name"] for module in modules]
    if top is None:
        if len(modules) > 1:
            raise MappingError(f"{source}: several modules ({', '.join(names)}), flatten the netlist first")
        module = modules[0]
    elif top in names:
        module = modules[names.index(top)]
    else:
        raise MappingError(f"{source}: module {top} not found")
    if not module["instances"]:
        raise MappingError(f"{source}: module {module['name']} is empty")

    for port in module["ports"]:
        if port not in module["directions"]:
            raise MappingError(f"{source}: port {port} has no direction")
    ports = [net for port in module["ports"] for net in bit_names(port, module["nets"][port])]
    port_set = set(ports)
    nets = Nets(module, source)

    # Plain assigns merge nets. Two ports cannot be merged without a cell.
    for target, value in module["assigns"]:
        first = nets.find(nets.resolve(target))
        second = nets.find(nets.resolve(value))
        if first in port_set and second in port_set and first != second:
            raise MappingError(f"{source}:{target[2]}: assign between ports {target[0]} and {value[0]} "
                               "needs a buffer cell")
        if second in port_set:
            first, second = second, first
        nets.join(first, second)

    names_in_use = {}

    def node(net):
        text = spice_name(nets.find(net))
        key = text.lower()
        if key in SUPPLY_NETS:
            raise MappingError(f"{source}: net {text} clashes with a supply name")
        owner = names_in_use.setdefault(key, nets.find(net))
        if owner != nets.find(net):
            raise MappingError(f"{source}: nets {spice_name(owner)} and {text} give the same SPICE name")
        return text

    port_nodes = [node(net) for net in ports]

    # Instances in the kit's own pin order
    drivers = {net: ["port"] for net in ports if module["directions"][net[0]] == "input"}
    loads = {net: ["port"] for net in ports if module["directions"][net[0]] == "output"}
    instance_names = set()
    lines = []
    for instance in module["instances"]:
        cell = instance["cell"]
        where = f"{source}:{instance['line']}"
        if cell not in cell_ports:
            raise MappingError(f"{where}: unknown cell {cell} ({instance['name']})")
        directions = pin_directions.get(cell, {})
        for pin in instance["pins"]:
            if pin not in cell_ports[cell]:
                raise MappingError(f"{where}: {cell} has no pin {pin} ({instance['name']})")
        name = "x" + spice_name((instance["name"], None))
        if name.lower() in instance_names:
            raise MappingError(f"{where}: instance name {name} is used twice")
        instance_names.add(name.lower())

        nodes = []
        for pin in cell_ports[cell]:
            if pin in POWER_PINS:
                if instance["pins"].get(pin) is not None:
                    raise MappingError(f"{where}: supply pin {pin} of {instance['name']} is wired in the netlist")
                nodes.append(POWER_PINS[pin])
                continue
            reference = instance["pins"].get(pin)
            direction = directions.get(pin)
            if reference is None:
                if direction == "output":
                    nodes.append(f"nc_{name[1:]}_{pin}".lower())
                    continue
                raise MappingError(f"{where}: pin {pin} of {instance['name']} ({cell}) is not connected")
            net = nets.find(nets.resolve(reference))
            if direction == "output":
                drivers.setdefault(net, []).append(f"{instance['name']}.{pin}")
            elif direction == "input":
                loads.setdefault(net, []).append(f"{instance['name']}.{pin}")
            nodes.append(node(net))
        lines.append(" ".join([name] + nodes + [cell]))

    # Every load needs exactly one driver
    for net in sorted(set(drivers) | set(loads), key=spice_name):
        if len(drivers.get(net, [])) > 1:
            raise MappingError(f"{source}: net {spice_name(net)} has several drivers "
                               f"({', '.join(drivers[net])})")
        if net in loads and net not in drivers:
            raise MappingError(f"{source}: net {spice_name(net)} has no driver")

    return module["name"], port_nodes, lines


def write_spice(path, module_name, port_nodes, lines, source):
    rule = "* " + "=" * 78
    text = [
        rule,
        f"* {os.path.basename(path)}    Generated by verilog_to_spice.py from {source}",
        rule,
        "",
        f".subckt {module_name} {' '.join(port_nodes + list(SUPPLY_NETS))}",
        *lines,
        ".ends",
        "",
    ]
    directory = os.path.dirname(path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Turn a Yosys netlist of kit cells into a SPICE subcircuit.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--top")
    parser.add_argument("--cells", default=KIT_CELLS, help="kit SPICE library giving the pin order")
    parser.add_argument("--pins", default=KIT_PINS, help="kit Verilog blackboxes giving pin directions")
    args = parser.parse_args(argv)

    try:
        for path in (args.netlist, args.cells, args.pins):
            if not os.path.isfile(path):
                raise MappingError(f"{path}: file not found")
        with open(args.netlist) as handle:
            text = handle.read()
        module_name, port_nodes, lines = convert(text, args.netlist, read_cell_ports(args.cells),
                                                 read_pin_directions(args.pins), args.top)
    except (MappingError, UnicodeDecodeError, ValueError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1

    write_spice(args.output, module_name, port_nodes, lines, args.netlist)
    print(f"verilog_to_spice: {args.output}: {len(lines)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
