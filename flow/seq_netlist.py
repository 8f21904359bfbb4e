"""Routed netlist reader."""

import re

TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\[\s*\d+\s*:\s*\d+\s*\])|([().,;])|(\S))")
DECLARATIONS = ("input", "output", "inout", "wire")


class NetlistError(Exception):
    pass


class Instance:
    def __init__(self, kind, name, pins):
        self.kind = kind
        self.name = name
        self.pins = pins


class Netlist:
    def __init__(self, module, ports, directions, instances):
        self.module = module
        self.ports = ports
        self.directions = directions
        self.instances = instances


def strip_comments(text):
    """Line and block comments, whichever starts first (the kit's banners begin //*)."""
    return re.sub(r"//[^\n]*|/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n") or " ",
                  text, flags=re.S)


def tokens(text, path):
    """Identifiers (escaped ones without their backslash and space), bus ranges and punctuation."""
    result = []
    position = 0
    text = strip_comments(text).rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.group(5) is not None:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"{path}:{line}: unexpected text '{text[position:position + 20].strip()}'")
        escaped, plain, bus, punctuation = match.group(1, 2, 3, 4)
        if escaped is not None:
            result.append(("name", escaped[1:]))
        elif plain is not None:
            result.append(("name", plain))
        elif bus is not None:
            result.append(("bus", bus))
        else:
            result.append(("mark", punctuation))
        position = match.end()
    return result


def statements(items):
    """Split the tokens at each semicolon; endmodule stands alone."""
    current = []
    for item in items:
        if item == ("name", "endmodule"):
            if current:
                raise NetlistError("statement before endmodule has no semicolon")
            yield [item]
        elif item == ("mark", ";"):
            yield current
            current = []
        else:
            current.append(item)
    if current:
        raise NetlistError("netlist ends inside a statement")


def parse_instance(words):
    """TYPE NAME ( .PIN(NET), ... ) as (type, name, {pin: net or None})."""
    if len(words) < 4 or words[0][0] != "name" or words[1][0] != "name" \
            or words[2] != ("mark", "(") or words[-1] != ("mark", ")"):
        raise NetlistError(f"unparsed statement: {' '.join(value for _, value in words[:6])}")
    kind, name = words[0][1], words[1][1]
    pins = {}
    body = words[3:-1]
    index = 0
    while index < len(body):
        if body[index] != ("mark", "."):
            raise NetlistError(f"instance {name}: connections must be by pin name")
        if index + 3 >= len(body) or body[index + 1][0] != "name" or body[index + 2] != ("mark", "("):
            raise NetlistError(f"instance {name}: unparsed connection")
        pin = body[index + 1][1]
        if body[index + 3] == ("mark", ")"):
            net = None
            index += 4
        else:
            if body[index + 3][0] != "name" or index + 4 >= len(body) \
                    or body[index + 4] != ("mark", ")"):
                raise NetlistError(f"instance {name}: pin {pin} is not connected to one net")
            net = body[index + 3][1]
            index += 5
        if pin in pins:
            raise NetlistError(f"instance {name}: pin {pin} connected twice")
        pins[pin] = net
        if index < len(body):
            if body[index] != ("mark", ","):
                raise NetlistError(f"instance {name}: missing comma after pin {pin}")
            index += 1
            if index == len(body):
                raise NetlistError(f"instance {name}: trailing comma")
    return Instance(kind, name, pins)


def read_netlist(path):
    """Read one flat module of kit cells as written by the flow."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error}") from error

    module = None
    ports = []
    directions = {}
    wires = set()
    instances = []
    ended = False
    for words in statements(tokens(text, path)):
        if ended:
            raise NetlistError(f"{path}: text after endmodule")
        if not words:
            raise NetlistError(f"{path}: empty statement")
        keyword = words[0][1] if words[0][0] == "name" else None
        if keyword == "endmodule":
            if module is None:
                raise NetlistError(f"{path}: endmodule without module")
            ended = True
        elif keyword == "module":
            if module is not None:
                raise NetlistError(f"{path}: more than one module")
            if len(words) < 2 or words[1][0] != "name":
                raise NetlistError(f"{path}: module without a name")
            module = words[1][1]
            names = words[2:]
            if names:
                if names[0] != ("mark", "(") or names[-1] != ("mark", ")"):
                    raise NetlistError(f"{path}: unparsed port list of {module}")
                for item in names[1:-1]:
                    if item[0] == "name":
                        ports.append(item[1])
                    elif item != ("mark", ","):
                        raise NetlistError(f"{path}: unparsed port list of {module}")
        elif module is None:
            raise NetlistError(f"{path}: statement before module")
        elif keyword in DECLARATIONS:
            rest = words[1:]
            if rest and rest[0][0] == "bus":
                raise NetlistError(f"{path}: bus {keyword} declarations are not supported")
            for item in rest:
                if item[0] == "name":
                    if keyword == "wire":
                        wires.add(item[1])
                    elif item[1] in directions:
                        raise NetlistError(f"{path}: port {item[1]} declared twice")
                    else:
                        directions[item[1]] = keyword
                elif item != ("mark", ","):
                    raise NetlistError(f"{path}: unparsed {keyword} declaration")
        elif keyword == "assign":
            raise NetlistError(f"{path}: assign statements are not supported")
        else:
            instances.append(parse_instance(words))

    if module is None or not ended:
        raise NetlistError(f"{path}: no complete module")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"{path}: port {port} has no direction")
    for port in directions:
        if port not in ports:
            raise NetlistError(f"{path}: {port} declared but not in the port list")
    names = set()
    for instance in instances:
        if instance.name in names:
            raise NetlistError(f"{path}: instance {instance.name} appears twice")
        names.add(instance.name)
        for pin, net in instance.pins.items():
            if net is not None and net not in wires and net not in directions:
                raise NetlistError(f"{path}: instance {instance.name} pin {pin}: net {net} is not declared")
    return Netlist(module, ports, directions, instances)


def read_cell_pins(path):
    """Return {cell: {pin: direction}} in port order from the kit's Verilog models."""
    try:
        with open(path) as handle:
            text = strip_comments(handle.read())
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error}") from error
    cells = {}
    for match in re.finditer(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)^\s*endmodule", text, re.M | re.S):
        order = [port.strip() for port in match.group(2).split(",") if port.strip()]
        directions = {}
        for declaration in re.finditer(r"^\s*(input|output|inout)\s+([^;]*);", match.group(3), re.M):
            for port in declaration.group(2).split(","):
                directions[port.strip()] = declaration.group(1)
        if any(port not in directions for port in order):
            raise NetlistError(f"{path}: module {match.group(1)} has a port without a direction")
        cells[match.group(1)] = {port: directions[port] for port in order}
    if not cells:
        raise NetlistError(f"no module in {path}")
    return cells
