"""Convert a flat gate-level Verilog netlist on sky130_fd_sc_hd into a SPICE subcircuit."""

import argparse
import os
import re
import sys

POWER_PINS = {"VPWR", "VPB"}
GROUND_PINS = {"VGND", "VNB"}
OUTPUT_PINS = {"COUT", "COUT_N", "GCLK", "HI", "LO", "Q", "Q_N", "SUM", "X", "Y", "Z"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def read_cell_ports(path):
    """Port order of every subcircuit in the kit's SPICE file."""
    ports = {}
    with open(path) as handle:
        lines = handle.read().splitlines()

    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError(f"{path}: no subcircuits found")
    return ports


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind != "space":
            if kind == "escaped":
                value = value[1:]
            if kind == "constant":
                value = re.sub(r"\s+", "", value)
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("unexpected end of file")
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            wanted = value if value is not None else kind
            raise NetlistError(f"line {token[2]}: expected {wanted}, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False

    def identifier(self):
        token = self.peek()
        if token[0] not in ("name", "escaped"):
            raise NetlistError(f"line {token[2]}: expected a name, found {token[1]!r}")
        self.index += 1
        return token[1]

    def number(self):
        return int(self.take(kind="number")[1])


def parse_constant(text, line):
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)", text)
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"line {line}: undefined constant {text}")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()])
    width = int(match.group(1)) if match.group(1) else max(value.bit_length(), 1)
    return [("const", (value >> bit) & 1) for bit in reversed(range(width))]


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def declare(self, name, direction, width_range, line):
        if direction:
            self.directions[name] = direction
        if name in self.ranges and self.ranges[name] != width_range and width_range is not None:
            raise NetlistError(f"line {line}: {name} declared with two ranges")
        if width_range is not None or name not in self.ranges:
            self.ranges[name] = width_range

    def bits(self, name):
        width_range = self.ranges.get(name)
        if width_range is None:
            return [name]
        left, right = width_range
        step = -1 if left > right else 1
        return [f"{name}[{index}]" for index in range(left, right + step, step)]


def parse_range(parser):
    if not parser.accept("["):
        return None
    left = parser.number()
    parser.take(":")
    right = parser.number()
    parser.take("]")
    return (left, right)


def parse_expression(parser, module):
    token = parser.peek()
    if parser.accept("{"):
        bits = []
        while True:
            bits += parse_expression(parser, module)
            if parser.accept("}"):
                return bits
            parser.take(",")
    if token[0] == "constant":
        parser.index += 1
        return parse_constant(token[1], token[2])
    if token[0] == "number":
        raise NetlistError(f"line {token[2]}: unsized constant {token[1]}")

    name = parser.identifier()
    if name not in module.ranges:
        raise NetlistError(f"line {token[2]}: {name} is not declared")
    if parser.accept("["):
        left = parser.number()
        right = left
        if parser.accept(":"):
            right = parser.number()
        parser.take("]")
        declared = module.bits(name)
        step = -1 if left > right else 1
        selected = [f"{name}[{index}]" for index in range(left, right + step, step)]
        for bit in selected:
            if bit not in declared:
                raise NetlistError(f"line {token[2]}: {bit} is outside its declaration")
        return [("net", bit) for bit in selected]
    return [("net", bit) for bit in module.bits(name)]


def parse_declaration(parser, module, direction):
    line = parser.peek()[2]
    if parser.peek()[1] in ("wire", "reg", "logic"):
        parser.index += 1
    width_range = parse_range(parser)
    names = [parser.identifier()]
    while parser.accept(","):
        names.append(parser.identifier())
    parser.take(";")
    for name in names:
        module.declare(name, direction, width_range, line)


def parse_instance(parser, module, cell):
    line = parser.peek()[2]
    if parser.peek()[1] == "#":
        raise NetlistError(f"line {line}: parameters on cell {cell} are not supported")
    name = parser.identifier()
    if parser.peek()[1] == "[":
        raise NetlistError(f"line {line}: instance arrays are not supported")
    parser.take("(")

    pins = {}
    if not parser.accept(")"):
        while True:
            if parser.peek()[1] != ".":
                raise NetlistError(f"line {parser.peek()[2]}: {name} must connect its pins by name")
            parser.take(".")
            pin = parser.identifier()
            parser.take("(")
            bits = [] if parser.peek()[1] == ")" else parse_expression(parser, module)
            parser.take(")")
            if pin in pins:
                raise NetlistError(f"line {line}: pin {pin} of {name} connected twice")
            if len(bits) > 1:
                raise NetlistError(f"line {line}: pin {pin} of {name} gets {len(bits)} bits")
            pins[pin] = bits[0] if bits else None
            if parser.accept(")"):
                break
            parser.take(",")
    parser.take(";")
    module.instances.append((name, cell, pins, line))


def parse_module(parser):
    parser.take("module")
    module = Module(parser.identifier())

    if parser.accept("("):
        direction = None
        width_range = None
        while not parser.accept(")"):
            token = parser.peek()
            if token[1] in ("input", "output", "inout"):
                direction = token[1]
                parser.index += 1
                if parser.peek()[1] in ("wire", "reg", "logic"):
                    parser.index += 1
                width_range = parse_range(parser)
                continue
            name = parser.identifier()
            module.ports.append(name)
            if direction:
                module.declare(name, direction, width_range, token[2])
            if not parser.accept(","):
                parser.take(")")
                break
    parser.take(";")

    while True:
        token = parser.peek()
        if token[1] == "endmodule":
            parser.index += 1
            return module
        if token[1] in ("input", "output", "inout"):
            parser.index += 1
            parse_declaration(parser, module, token[1])
        elif token[1] in ("wire", "reg", "logic"):
            parse_declaration(parser, module, None)
        elif token[1] == "assign":
            parser.index += 1
            while True:
                left = parse_expression(parser, module)
                parser.take("=")
                right = parse_expression(parser, module)
                if len(left) != len(right):
                    raise NetlistError(f"line {token[2]}: assignment of {len(right)} bits to {len(left)}")
                module.assigns += list(zip(left, right))
                if parser.accept(";"):
                    break
                parser.take(",")
        elif token[0] in ("name", "escaped"):
            parser.index += 1
            parse_instance(parser, module, token[1])
        else:
            raise NetlistError(f"line {token[2]}: unexpected {token[1]!r}")


def parse_verilog(text):
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek()[0] != "end":
        module = parse_module(parser)
        modules[module.name] = module
    if not modules:
        raise NetlistError("no module found")
    return modules


def legal_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if name.lower() in ("0", "gnd") or not name:
        name = "n" + name
    return name


class Nets:
    """Union of connected bits."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def groups(self):
        members = {}
        for bit in list(self.parent):
            members.setdefault(self.find(bit), []).append(bit)
        return members


def convert(text, cell_ports, top=None, power="VDDD", ground="VSS", source="netlist"):
    modules = parse_verilog(text)
    if top is None:
        if len(modules) > 1:
            raise NetlistError(f"several modules ({', '.join(modules)}), give the top")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top} not found")
    module = modules[top]

    # ports
    port_bits = []
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
        port_bits += [(bit, module.directions[port]) for bit in module.bits(port)]
    port_names = {}
    for bit, _ in port_bits:
        spice_name = legal_name(bit).upper()
        if spice_name in port_names.values() or spice_name in (power.upper(), ground.upper()):
            raise NetlistError(f"port {bit} clashes with another port as {spice_name}")
        port_names[bit] = spice_name
    directions = dict(port_bits)

    # connectivity
    nets = Nets()
    for bit, _ in port_bits:
        nets.find(("net", bit))
    constant_assigns = []
    for left, right in module.assigns:
        if left[0] == "const" and right[0] == "const":
            raise NetlistError("an assignment joins two constants")
        if left[0] == "const" or right[0] == "const":
            net, constant = (right, left) if left[0] == "const" else (left, right)
            constant_assigns.append((net, constant[1]))
        else:
            nets.join(left, right)

    drivers = {}
    loads = []
    pending = []
    instance_names = set()
    for name, cell, pins, line in module.instances:
        if cell in modules:
            raise NetlistError(f"line {line}: {name} is an instance of module {cell}, flatten first")
        if cell not in cell_ports:
            raise NetlistError(f"line {line}: unknown cell {cell}")
        for pin in pins:
            if pin not in cell_ports[cell]:
                raise NetlistError(f"line {line}: cell {cell} has no pin {pin}")
        instance = "X" + legal_name(name)
        while instance.lower() in instance_names:
            instance += "_"
        instance_names.add(instance.lower())

        nodes = []
        for pin in cell_ports[cell]:
            bit = pins.get(pin)
            if pin in POWER_PINS:
                nodes.append(("node", power))
            elif pin in GROUND_PINS:
                nodes.append(("node", ground))
            elif pin not in OUTPUT_PINS and pin not in pins:
                raise NetlistError(f"line {line}: {name} has no connection on {pin}")
            elif bit is None:
                if pin not in OUTPUT_PINS:
                    raise NetlistError(f"line {line}: input {pin} of {name} is open")
                nodes.append(("open", f"{instance}_{pin}"))
            elif bit[0] == "const":
                if pin in OUTPUT_PINS:
                    raise NetlistError(f"line {line}: output {pin} of {name} drives a constant")
                nodes.append(("node", power if bit[1] else ground))
            else:
                if pin in OUTPUT_PINS:
                    drivers.setdefault(nets.find(bit), []).append(f"{name}.{pin}")
                else:
                    loads.append((nets.find(bit), f"{name}.{pin}"))
                nodes.append(("bit", bit))
        pending.append((instance, cell, nodes))

    groups = nets.groups()
    constant_of = {}
    for bit, value in constant_assigns:
        root = nets.find(bit)
        if constant_of.setdefault(root, value) != value:
            raise NetlistError("a net is tied to both 0 and 1")
        if root in drivers:
            raise NetlistError(f"net {bit[1]} is both driven and tied to {value}")

    # name every group of connected bits
    node_of = {}
    used = {power.lower(), ground.lower()} | {name.lower() for name in port_names.values()}
    ties = []
    for root, members in groups.items():
        ports = [value for _, value in members if value in port_names]
        if len(ports) > 1:
            raise NetlistError(f"ports {' and '.join(ports)} are one net, which needs a buffer cell")
        if ports:
            node = port_names[ports[0]]
            direction = directions[ports[0]]
            if root in constant_of:
                if direction != "output":
                    raise NetlistError(f"{direction} {ports[0]} is assigned a constant")
                ties.append((node, constant_of[root]))
            elif direction == "output" and root not in drivers:
                raise NetlistError(f"output {ports[0]} is not driven")
            elif direction == "input" and root in drivers:
                raise NetlistError(f"input {ports[0]} is driven by {drivers[root][0]}")
        elif root in constant_of:
            node = power if constant_of[root] else ground
        else:
            node = legal_name(min(value for _, value in members))
            while node.lower() in used:
                node += "_"
            used.add(node.lower())
        node_of[root] = node

    for root, driven in drivers.items():
        if len(driven) > 1:
            raise NetlistError(f"net {node_of[root]} has several drivers: {', '.join(driven)}")
    for root, load in loads:
        driven = root in drivers or root in constant_of
        from_port = any(directions.get(value) in ("input", "inout") for _, value in groups[root])
        if not driven and not from_port:
            raise NetlistError(f"net {node_of[root]} into {load} is not driven")

    # subcircuit
    header = [power, ground] + [port_names[bit] for bit, _ in port_bits]
    lines = []
    lines.append(f"* generated by araqsel.spice_netlist from {source}, do not edit")
    lines.append(f".subckt {top} {' '.join(header)}")
    for instance, cell, nodes in pending:
        names = []
        for kind, value in nodes:
            if kind == "bit":
                names.append(node_of[nets.find(value)])
            elif kind == "open":
                while value.lower() in used:
                    value += "_"
                used.add(value.lower())
                names.append(value)
            else:
                names.append(value)
        lines.append(f"{instance} {' '.join(names)} {cell}")
    for node, value in ties:
        tie_nodes = []
        for pin in cell_ports[TIE_CELL]:
            if pin in POWER_PINS:
                tie_nodes.append(power)
            elif pin in GROUND_PINS:
                tie_nodes.append(ground)
            elif pin == ("HI" if value else "LO"):
                tie_nodes.append(node)
            else:
                tie_nodes.append(f"tie_{node}_{pin}")
        lines.append(f"Xtie_{node} {' '.join(tie_nodes)} {TIE_CELL}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top")
    parser.add_argument("--cells", help="kit SPICE file, by default the one under $PDK_ROOT")
    parser.add_argument("--power", default="VDDD")
    parser.add_argument("--ground", default="VSS")
    arguments = parser.parse_args(argv)

    cells = arguments.cells
    if cells is None:
        if "PDK_ROOT" not in os.environ:
            parser.error("PDK_ROOT is not set and --cells is not given")
        cells = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)

    try:
        cell_ports = read_cell_ports(cells)
        with open(arguments.verilog) as handle:
            text = handle.read()
        spice = convert(text, cell_ports, arguments.top, arguments.power, arguments.ground,
                        os.path.basename(arguments.verilog))
    except (OSError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1

    with open(arguments.output, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
