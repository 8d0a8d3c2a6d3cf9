"""Mapped Verilog netlist to a SPICE subcircuit of kit cells."""

import re
import sys
from pathlib import Path

SUPPLY_PINS = ("VDD", "VSS")
RESERVED_NODES = {"0", "gnd"}

TOKEN = re.compile(r"""
    \s+
  | //[^\n]*
  | /\*.*?\*/
  | (?P<escaped>\\\S+)
  | (?P<number>\d+'[bdhoBDHO][0-9a-fA-FxzXZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[(){}\[\];,.:=])
""", re.VERBOSE | re.DOTALL)


class NetlistError(ValueError):
    pass


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"unexpected text at {text[position:position + 20]!r}")
        position = match.end()
        if match.group("escaped"):
            found.append(("name", match.group("escaped")[1:]))
        elif match.group("number"):
            found.append(("number", match.group("number")))
        elif match.group("name"):
            found.append(("name", match.group("name")))
        elif match.group("punct"):
            found.append(("punct", match.group("punct")))
    return found


class Parser:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None:
            raise NetlistError("netlist ends early")
        if (kind and token[0] != kind) or (value and token[1] != value):
            raise NetlistError(f"expected {value or kind}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def net(self):
        """A connection: a name, a name with a bit select, or nothing."""
        kind, value = self.peek()
        if kind == "number":
            raise NetlistError(f"constant {value} in the netlist; it must be tied by a cell")
        if kind != "name":
            if value == "{":
                raise NetlistError("concatenations are not supported")
            return None
        name = self.take("name")
        if self.peek() == ("punct", "["):
            self.take()
            bit = self.take("number")
            self.take("punct", "]")
            name = f"{name}[{bit}]"
        return name


def parse_verilog(text):
    """The one module of a flat mapped netlist: name, ports, instances and aliases."""
    parser = Parser(text)
    parser.take("name", "module")
    module = {"name": parser.take("name"), "ports": [], "instances": [], "aliases": []}
    parser.take("punct", "(")
    while parser.peek() != ("punct", ")"):
        module["ports"].append(parser.take("name"))
        if parser.peek() == ("punct", ","):
            parser.take()
    parser.take("punct", ")")
    parser.take("punct", ";")

    while True:
        keyword = parser.take("name")
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            if parser.peek() == ("punct", "["):
                if keyword != "wire":
                    raise NetlistError("vector ports are not supported")
                while parser.take() != "]":
                    pass
            while True:
                parser.take("name")
                if parser.take("punct") == ";":
                    break
        elif keyword == "assign":
            left = parser.net()
            parser.take("punct", "=")
            right = parser.net()
            parser.take("punct", ";")
            if left is None or right is None:
                raise NetlistError("assign without two nets")
            module["aliases"].append((left, right))
        else:
            instance = {"cell": keyword, "name": parser.take("name"), "pins": {}}
            parser.take("punct", "(")
            while parser.peek() != ("punct", ")"):
                parser.take("punct", ".")
                pin = parser.take("name")
                parser.take("punct", "(")
                net = parser.net()
                parser.take("punct", ")")
                if pin in instance["pins"]:
                    raise NetlistError(f"pin {pin} of {instance['name']} connected twice")
                instance["pins"][pin] = net
                if parser.peek() == ("punct", ","):
                    parser.take()
            parser.take("punct", ")")
            parser.take("punct", ";")
            module["instances"].append(instance)

    if parser.peek()[0] is not None:
        raise NetlistError("text after endmodule; only one module is supported")
    return module


def cell_ports(spice_text):
    """Port order of every .subckt in a SPICE library."""
    lines = []
    for line in spice_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError("no .subckt in the cell library")
    return ports


def node_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("]", ""))


def resolve(aliases, ports):
    """Map each aliased net onto one kept name; two ports can't be joined."""
    keep = {}

    def find(net):
        while net in keep:
            net = keep[net]
        return net

    for left, right in aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in ports and right in ports:
            raise NetlistError(f"ports {left} and {right} are joined without a cell")
        if left in ports:
            keep[right] = left
        else:
            keep[left] = right
    return find


def to_spice(module, library, source="the mapped netlist"):
    """SPICE text of the module, each cell with the kit's port order and VDD, VSS as its supplies."""
    ports = module["ports"]
    find = resolve(module["aliases"], set(ports))
    nodes = {}

    def node(net):
        name = node_name(net)
        if name.lower() in RESERVED_NODES:
            raise NetlistError(f"net {net} would be the global ground")
        if nodes.setdefault(name.lower(), net) != net:
            raise NetlistError(f"nets {nodes[name.lower()]} and {net} both become node {name}")
        return name

    for supply in SUPPLY_PINS:
        nodes[supply.lower()] = supply
    port_nodes = [node(port) for port in ports]

    lines = [
        f"* {module['name']} standard cells",
        f"* Generated by hopbridge.cellnet from {source}. Do not edit.",
        "",
        f".subckt {module['name']} {' '.join(port_nodes + list(SUPPLY_PINS))}",
    ]
    names = set()
    for instance in module["instances"]:
        cell = instance["cell"]
        if cell not in library:
            raise NetlistError(f"cell {cell} of {instance['name']} is not in the cell library")
        order = library[cell]
        unknown = set(instance["pins"]) - set(order)
        if unknown:
            raise NetlistError(f"{instance['name']} ({cell}) has no pin {', '.join(sorted(unknown))}")
        connections = []
        for pin in order:
            if pin in SUPPLY_PINS:
                if pin in instance["pins"]:
                    raise NetlistError(f"supply pin {pin} of {instance['name']} is wired in the netlist")
                connections.append(pin)
            elif pin not in instance["pins"]:
                raise NetlistError(f"pin {pin} of {instance['name']} ({cell}) is missing")
            elif instance["pins"][pin] is None:
                connections.append(node(f"nc_{instance['name']}_{pin}"))
            else:
                connections.append(node(find(instance["pins"][pin])))
        name = "X" + node_name(instance["name"])
        if name.lower() in names:
            raise NetlistError(f"two instances become {name}")
        names.add(name.lower())
        lines.append(f"{name} {' '.join(connections)} {cell}")
    if not module["instances"]:
        raise NetlistError("the module has no cells")
    lines += [f".ends {module['name']}", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m hopbridge.cellnet NETLIST.v CELLS.spice OUT.spice", file=sys.stderr)
        return 2
    netlist, cells, out = (Path(arg) for arg in argv[1:])
    try:
        module = parse_verilog(netlist.read_text())
        text = to_spice(module, cell_ports(cells.read_text()), source=netlist.name)
    except (NetlistError, OSError) as error:
        print(f"cellnet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"cellnet: {len(module['instances'])} cells of {module['name']} written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
