"""Types the routed counter's gate-level netlist out as a SPICE subcircuit of the kit's cells."""
import re
import sys

SUBCKT = "huitone_count_cells"
PORTS = ("tclk", "tm", "divclk", "tdo", "tvalid")
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}
# the kit's output pin names; any other pin left open is an error
OUTPUTS = ("X", "Y", "Q", "Q_N", "L_HI", "L_LO")
IDENTIFIER = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
KEYWORDS = ("input", "output", "wire")


class CellError(Exception):
    pass


def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CellError(f"can't read {path}: {error}") from None


def kit_pins(text):
    """{cell: [pins in order]} from the kit's .subckt lines."""
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise CellError("the kit's netlist has no .subckt")
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def name_of(text):
    text = text.strip()
    return text[1:].strip() if text.startswith("\\") else text


def statements(body):
    """Statements split at semicolons that are not inside an escaped name."""
    found, start, index = [], 0, 0
    while index < len(body):
        if body[index] == "\\":
            while index < len(body) and not body[index].isspace():
                index += 1
            continue
        if body[index] == ";":
            found.append(body[start:index].strip())
            start = index + 1
        index += 1
    if body[start:].strip():
        raise CellError(f"statement without a semicolon: {body[start:].strip()[:60]!r}")
    return [statement for statement in found if statement]


def parse(text):
    """(module name, ports, {net: direction}, [(cell, instance, {pin: net or None})])"""
    text = strip_comments(text)
    modules = re.findall(r"(?s)\bmodule\b(.*?)\bendmodule\b", text)
    if len(modules) != 1:
        raise CellError(f"expected one module, found {len(modules)}")
    header = re.match(rf"\s*({IDENTIFIER})\s*\((.*?)\)\s*;(.*)", modules[0], re.S)
    if not header:
        raise CellError("unreadable module header")
    module = name_of(header.group(1))
    ports = [name_of(port) for port in header.group(2).split(",") if port.strip()]
    directions, instances = {}, []
    for statement in statements(header.group(3)):
        keyword = statement.split()[0]
        if keyword in KEYWORDS:
            rest = statement[len(keyword):]
            if "[" in rest.split("\\")[0]:
                raise CellError(f"bus declaration not supported: {statement[:60]!r}")
            for net in rest.split(","):
                if keyword != "wire":
                    directions[name_of(net)] = keyword
            continue
        match = re.fullmatch(rf"(\w+)\s+({IDENTIFIER})\s*\((.*)\)", statement, re.S)
        if not match:
            raise CellError(f"unparsed statement: {statement[:60]!r}")
        cell, instance, body = match.group(1), name_of(match.group(2)), match.group(3)
        connections = {}
        for pin, net in re.findall(rf"\.(\w+)\s*\(\s*({IDENTIFIER})?\s*\)", body):
            if pin in connections:
                raise CellError(f"{instance}: pin {pin} connected twice")
            connections[pin] = name_of(net) if net else None
        if len(connections) != body.count("."):
            raise CellError(f"{instance}: unparsed connection in {body.strip()[:60]!r}")
        instances.append((cell, instance, connections))
    missing = [port for port in ports if port not in directions]
    if missing:
        raise CellError(f"ports without a direction: {', '.join(missing)}")
    if not instances:
        raise CellError("the module has no cells")
    return module, ports, directions, instances


def spice_names(nets, ports):
    """A SPICE-safe and distinct name for every net; the ports keep theirs."""
    names, taken = {}, set(ports) | set(SUPPLIES.values())
    for port in ports:
        names[port] = port
    for net in sorted(nets):
        if net in names:
            continue
        base = "n_" + re.sub(r"\W", "_", net).strip("_")
        name, count = base, 1
        while name in taken:
            count += 1
            name = f"{base}_{count}"
        names[net] = name
        taken.add(name)
    return names


def netlist(verilog_text, kit_text, kit_path, source):
    module, ports, _, instances = parse(verilog_text)
    pins = kit_pins(kit_text)
    if sorted(ports) != sorted(PORTS):
        raise CellError(f"ports {', '.join(ports)}, not {', '.join(PORTS)}")
    nets = {net for _, _, connections in instances for net in connections.values() if net}
    names = spice_names(nets, ports)

    lines = [f"* {SUBCKT}: the cells of {module} as routed, typed out by scripts/counter_cells.py from {source}",
             f".include {kit_path}",
             f".subckt {SUBCKT} {' '.join(PORTS)} {' '.join(SUPPLIES.values())}"]
    open_pins = 0
    labels = set()
    for cell, instance, connections in instances:
        if cell not in pins:
            raise CellError(f"{instance}: cell {cell} is not in the kit's netlist")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise CellError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                nodes.append(names[connections[pin]])
            elif pin in OUTPUTS:
                open_pins += 1
                nodes.append(f"open_{open_pins}")
            else:
                raise CellError(f"{instance}: input {pin} of {cell} is not connected")
        label = "x" + re.sub(r"\W", "_", instance)
        while label in labels:
            label += "_"
        labels.add(label)
        lines.append(f"{label} {' '.join(nodes)} {cell}")
    lines.append(f".ends {SUBCKT}")
    used = {line.split()[-1] for line in lines[3:-1]}
    return "\n".join(lines) + "\n", len(instances), used


def main(arguments):
    if len(arguments) != 3:
        print("usage: counter_cells.py FINAL_NETLIST.v KIT_CELLS.spice OUTPUT.sp", file=sys.stderr)
        return 2
    verilog_path, kit_path, output = arguments
    try:
        text, count, used = netlist(read(verilog_path), read(kit_path), kit_path, verilog_path)
    except CellError as error:
        print(f"counter_cells: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as stream:
        stream.write(text)
    print(f"counter_cells: {output}, {count} cells of {len(used)} kinds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
