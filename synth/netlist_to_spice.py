#!/usr/bin/env python3
import argparse
import os
import re
import sys

KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
CONSTANT = None  # net name of a constant bit

INTERFACES = {
    "sram_ctrl": ["CLK", "RST_N", "EN", "WE"]
    + [f"A{i}" for i in range(4)]
    + [f"D{i}" for i in range(16)]
    + ["DONE"]
    + [f"WL{i}" for i in range(16)]
    + ["RWL", "PRE_B", "RPRE_B", "WEN"]
    + [f"DW{i}" for i in range(16)],
}

TOKEN = re.compile(
    r"""(?P<space>\s+)
      | (?P<comment>//[^\n]*|/\*.*?\*/)
      | (?P<escaped>\\\S+)
      | (?P<number>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+)
      | (?P<integer>\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<symbol>[()\[\]{}:;,.=])
    """,
    re.VERBOSE | re.DOTALL,
)


class ConversionError(Exception):
    pass


# TOKENS

def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise ConversionError(f"line {line}: cannot parse {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Statement:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0
        self.line = tokens[0][2]

    def fail(self, message):
        raise ConversionError(f"line {self.line}: {message}")

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None, kind=None):
        if self.index >= len(self.tokens):
            self.fail(f"statement ends early, expected {expected or kind}")
        token_kind, value, _ = self.tokens[self.index]
        if expected is not None and value != expected:
            self.fail(f"expected {expected!r}, found {value!r}")
        if kind is not None and token_kind != kind:
            self.fail(f"expected a {kind}, found {value!r}")
        self.index += 1
        return value

    def done(self):
        if self.index != len(self.tokens):
            self.fail(f"unexpected {self.peek()!r}")


def split_statements(tokens):
    statements = []
    current = []
    for token in tokens:
        if token[1] == "endmodule" and not current:
            statements.append(Statement([token]))
            continue
        current.append(token)
        if token[1] == ";":
            statements.append(Statement(current[:-1]))
            current = []
    if current:
        raise ConversionError(f"line {current[0][2]}: statement without ';'")
    return statements


# NETLIST

class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.direction = {}
        self.width = {}
        self.instances = []
        self.assigns = []


def parse_range(statement):
    if statement.peek() != "[":
        return None
    statement.take("[")
    high = int(statement.take(kind="integer"))
    statement.take(":")
    low = int(statement.take(kind="integer"))
    statement.take("]")
    return high, low


def bits_of(module, name, statement):
    if name not in module.width:
        statement.fail(f"undeclared net {name!r}")
    span = module.width[name]
    if span is None:
        return [(name, None)]
    high, low = span
    step = 1 if high >= low else -1
    return [(name, index) for index in range(high, low - step, -step)]


def parse_constant(text, statement):
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_]+)", text)
    size_text, base, digits = match.groups()
    digits = digits.replace("_", "")
    if re.search(r"[xXzZ]", digits):
        statement.fail(f"undefined constant {text}")
    value = int(digits, {"b": 2, "h": 16, "d": 10, "o": 8}[base.lower()])
    size = int(size_text) if size_text else max(value.bit_length(), 1)
    return [(CONSTANT, (value >> index) & 1) for index in range(size - 1, -1, -1)]


def parse_expression(module, statement):
    token = statement.peek()
    if token == "{":
        statement.take("{")
        bits = parse_expression(module, statement)
        while statement.peek() == ",":
            statement.take(",")
            bits += parse_expression(module, statement)
        statement.take("}")
        return bits
    kind = statement.tokens[statement.index][0] if statement.index < len(statement.tokens) else None
    if kind == "number":
        return parse_constant(statement.take(), statement)
    name = statement.take(kind="name")
    if statement.peek() != "[":
        return bits_of(module, name, statement)
    statement.take("[")
    high = int(statement.take(kind="integer"))
    low = high
    if statement.peek() == ":":
        statement.take(":")
        low = int(statement.take(kind="integer"))
    statement.take("]")
    declared = bits_of(module, name, statement)
    indices = {bit[1] for bit in declared}
    step = 1 if high >= low else -1
    selected = [(name, index) for index in range(high, low - step, -step)]
    for bit in selected:
        if bit[1] not in indices:
            statement.fail(f"{name}[{bit[1]}] is outside its declaration")
    return selected


def parse_netlist(text):
    statements = split_statements(tokenize(text))
    module = None
    for statement in statements:
        keyword = statement.peek()
        if keyword == "module":
            statement.take("module")
            module = Module(statement.take(kind="name"))
            if statement.peek() == "(":
                statement.take("(")
                while statement.peek() != ")":
                    module.port_order.append(statement.take(kind="name"))
                    if statement.peek() == ",":
                        statement.take(",")
                statement.take(")")
            statement.done()
        elif module is None:
            statement.fail("statement outside a module")
        elif keyword == "endmodule":
            return module
        elif keyword in ("input", "output", "inout", "wire"):
            statement.take(keyword)
            span = parse_range(statement)
            names = [statement.take(kind="name")]
            while statement.peek() == ",":
                statement.take(",")
                names.append(statement.take(kind="name"))
            statement.done()
            for name in names:
                module.width[name] = span
                if keyword != "wire":
                    module.direction[name] = keyword
        elif keyword == "assign":
            statement.take("assign")
            target = parse_expression(module, statement)
            statement.take("=")
            source = parse_expression(module, statement)
            statement.done()
            if len(target) != len(source):
                statement.fail("assign widths differ")
            module.assigns.append((target, source, statement.line))
        elif statement.tokens[0][0] == "name":
            cell = statement.take(kind="name")
            instance = statement.take(kind="name")
            statement.take("(")
            pins = {}
            while statement.peek() != ")":
                statement.take(".")
                pin = statement.take(kind="name")
                statement.take("(")
                bits = [] if statement.peek() == ")" else parse_expression(module, statement)
                statement.take(")")
                if len(bits) > 1:
                    statement.fail(f"pin {pin} of {instance} takes {len(bits)} bits")
                pins[pin] = bits[0] if bits else None
                if statement.peek() == ",":
                    statement.take(",")
            statement.take(")")
            statement.done()
            module.instances.append((cell, instance, pins, statement.line))
        else:
            statement.fail(f"cannot parse statement starting {keyword!r}")
    raise ConversionError("netlist has no complete module")


# KIT CELLS

def read_cell_ports(path, wanted):
    ports = {}
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] in wanted:
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return ports


def read_pin_directions(path, wanted):
    directions = {}
    cell = None
    pin = None
    with open(path) as handle:
        for line in handle:
            match = re.match(r'\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', line)
            if match:
                cell = match.group(1) if match.group(1) in wanted else None
                pin = None
                if cell:
                    directions[cell] = {}
                continue
            if cell is None:
                continue
            match = re.match(r'\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)', line)
            if match:
                pin = match.group(1)
                continue
            match = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
            if match and pin is not None:
                directions[cell][pin] = match.group(1)
                pin = None
    return directions


# CONVERSION

def spice_name(bit):
    name, index = bit
    text = name if index is None else f"{name}{index}"
    text = re.sub(r"\[(\d+)\]", r"\1", text)
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def convert(netlist_text, cells_path, liberty_path, ports=None, source="netlist"):
    module = parse_netlist(netlist_text)

    # port bits
    port_bits = []
    for name in module.port_order:
        if name not in module.direction:
            raise ConversionError(f"port {name} has no direction")
        span = module.width[name]
        if span is None:
            port_bits.append((name, None))
        else:
            high, low = span
            port_bits += [(name, index) for index in range(min(high, low), max(high, low) + 1)]
    port_names = {bit: spice_name(bit) for bit in port_bits}
    if ports is None:
        ports = INTERFACES.get(module.name, [port_names[bit] for bit in port_bits])
    if sorted(ports) != sorted(port_names.values()):
        missing = sorted(set(ports) ^ set(port_names.values()))
        raise ConversionError(f"ports of {module.name} differ from the interface: {missing}")

    # aliases from assigns
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    def union(first, second):
        first, second = find(first), find(second)
        if first == second:
            return
        if first in port_names and second in port_names:
            raise ConversionError(f"ports {port_names[first]} and {port_names[second]} are shorted")
        if second in port_names:
            first, second = second, first
        parent[second] = first

    constant_assigns = []
    for target, source_bits, line in module.assigns:
        for target_bit, source_bit in zip(target, source_bits):
            if target_bit[0] is CONSTANT:
                raise ConversionError(f"line {line}: assign to a constant")
            if source_bit[0] is CONSTANT:
                constant_assigns.append((target_bit, source_bit[1]))
            else:
                union(source_bit, target_bit)

    # kit cells
    used = {cell for cell, _, _, _ in module.instances} | {TIE_CELL}
    cell_ports = read_cell_ports(cells_path, used)
    directions = read_pin_directions(liberty_path, used)
    for cell, instance, _, line in module.instances:
        if cell not in cell_ports:
            raise ConversionError(f"line {line}: no SPICE subcircuit for {cell} ({instance})")
        if cell not in directions:
            raise ConversionError(f"line {line}: no Liberty pins for {cell} ({instance})")

    # nets
    names = {}
    taken = {}

    def net(bit):
        root = find(bit)
        if root not in names:
            if root[0] is CONSTANT:
                names[root] = "tie_hi" if root[1] else "tie_lo"
            elif root in port_names:
                names[root] = port_names[root]
            else:
                names[root] = spice_name(root)
            if names[root] in ("VDD", "VSS") or taken.get(names[root], root) != root:
                raise ConversionError(f"net name {names[root]} is used twice")
            taken[names[root]] = root
        return names[root]

    for bit in port_bits:
        net(bit)

    # instances
    drivers = {}
    readers = {}
    lines = []
    instance_names = set()
    for cell, instance, pins, line in module.instances:
        logic = directions[cell]
        for pin in pins:
            if pin not in logic:
                raise ConversionError(f"line {line}: {cell} has no pin {pin}")
        nodes = []
        for port in cell_ports[cell]:
            if port in POWER:
                nodes.append(POWER[port])
                continue
            if port not in logic:
                raise ConversionError(f"{cell} port {port} is neither power nor a Liberty pin")
            bit = pins.get(port)
            if bit is None:
                if logic[port] == "output":
                    nodes.append(f"open_{spice_name((instance, None))}_{port}")
                    continue
                raise ConversionError(f"line {line}: input {port} of {instance} is unconnected")
            node = net(bit)
            nodes.append(node)
            if logic[port] == "output":
                if node in drivers:
                    raise ConversionError(f"net {node} has two drivers ({drivers[node]}, {instance})")
                drivers[node] = instance
            else:
                readers.setdefault(node, instance)
        element = "X" + spice_name((instance, None))
        if element in instance_names:
            raise ConversionError(f"instance name {element} is used twice")
        instance_names.add(element)
        lines.append((element, nodes, cell))

    # constants
    tie_pins = {"HI": "tie_hi", "LO": "tie_lo"}
    if any(root[0] is CONSTANT for root in names):
        nodes = [POWER.get(port, tie_pins.get(port)) for port in cell_ports[TIE_CELL]]
        lines.append(("Xtie", nodes, TIE_CELL))
        drivers["tie_hi"] = drivers["tie_lo"] = "Xtie"
    for count, (bit, value) in enumerate(constant_assigns):
        node = net(bit)
        if node in drivers:
            raise ConversionError(f"net {node} is both a constant and driven by {drivers[node]}")
        wanted = "HI" if value else "LO"
        nodes = []
        for port in cell_ports[TIE_CELL]:
            if port in POWER:
                nodes.append(POWER[port])
            else:
                nodes.append(node if port == wanted else f"open_tie{count}_{port}")
        lines.append((f"Xtie{count}", nodes, TIE_CELL))
        drivers[node] = f"Xtie{count}"

    # checks
    inputs = {port_names[bit] for bit in port_bits if module.direction[bit[0]] == "input"}
    for bit in port_bits:
        node = port_names[bit]
        if module.direction[bit[0]] == "output" and node not in drivers:
            raise ConversionError(f"output {node} is not driven")
        if module.direction[bit[0]] == "input" and node in drivers:
            raise ConversionError(f"input {node} is driven by {drivers[node]}")
    for node, instance in readers.items():
        if node not in drivers and node not in inputs:
            raise ConversionError(f"net {node} read by {instance} has no driver")

    # SPICE text
    text = [f"* {module.name} generated by synth/netlist_to_spice.py from {source}", ""]
    text.append(wrap(f".subckt {module.name} " + " ".join(ports + ["VDD", "VSS"])))
    for element, nodes, cell in lines:
        text.append(wrap(f"{element} " + " ".join(nodes) + f" {cell}"))
    text.append(f".ends {module.name}")
    return "\n".join(text) + "\n"


def wrap(line, width=100):
    words = line.split()
    rows = [words[0]]
    for word in words[1:]:
        if len(rows[-1]) + 1 + len(word) > width:
            rows.append("+ " + word)
        else:
            rows[-1] += " " + word
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys gate netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cells", help="kit cell SPICE library")
    parser.add_argument("--liberty", help="kit Liberty file for pin directions")
    parser.add_argument("--ports", help="subcircuit port order, space separated, without VDD VSS")
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "")
    cells = arguments.cells or os.path.join(pdk_root, KIT, "spice", "sky130_fd_sc_hd.spice")
    liberty = arguments.liberty or os.path.join(pdk_root, KIT, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
    ports = arguments.ports.split() if arguments.ports else None

    try:
        with open(arguments.netlist) as handle:
            netlist_text = handle.read()
        for path in (cells, liberty):
            if not os.path.isfile(path):
                raise ConversionError(f"missing file {path}")
        spice = convert(netlist_text, cells, liberty, ports, source=arguments.netlist)
    except (ConversionError, OSError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(arguments.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
