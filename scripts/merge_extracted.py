import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
MIMS = ("cap_cmim",)
RESISTORS = ("rhigh", "rppd", "rsil")

# the model computes junction areas from w and ng once these are left out
FINGER_ONLY = ("as", "ad", "ps", "pd", "w", "l", "ng", "m")

# outer fringe capacitance of one gate edge, F per m of finger width (cfrw in sg13g2_moslv_parm.lib)
FRINGE = {"sg13_lv_nmos": 2e-10, "sg13_lv_pmos": 1e-10}


class NetlistError(Exception):
    pass


@dataclass
class Element:
    name: str
    nets: list
    model: str = ""
    params: dict = field(default_factory=dict)
    value: float = 0.0


@dataclass
class Cell:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    kind: str
    model: str
    ordered: tuple
    either: tuple
    parts: list


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"can't read {path}: {error}") from None
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation before any line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def element(words, path):
    name = words[0]
    nodes = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if name[0] == "x" and len(nodes) >= 2:
        return Element(name, nodes[:-1], nodes[-1], params)
    if name[0] in "cr" and len(nodes) == 3:
        return Element(name, nodes[:2], name[0], params, number(nodes[2]))
    raise NetlistError(f"{path}: can't read the line '{' '.join(words)}'")


def read_cells(path):
    cells, current = {}, None
    for line in logical_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            if current or len(words) < 2:
                raise NetlistError(f"{path}: misplaced '{line}'")
            current = Cell(words[1], [word for word in words[2:] if "=" not in word])
        elif words[0] == ".ends":
            if not current:
                raise NetlistError(f"{path}: .ends outside a subcircuit")
            cells[current.name] = current
            current = None
        elif words[0].startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"{path}: element outside a subcircuit: '{line}'")
        else:
            current.elements.append(element(words, path))
    if current:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return cells


def flatten(cells, name, prefix="", nets=None):
    cell = cells[name]
    if nets is not None and len(nets) != len(cell.ports):
        raise NetlistError(f"{prefix.rstrip('_')} gives {len(nets)} nets to {name}, which has {len(cell.ports)}")
    outer = dict(zip(cell.ports, nets if nets is not None else cell.ports))
    flat = []
    for item in cell.elements:
        local = [net if net == "0" else outer.get(net, prefix + net) for net in item.nets]
        if item.model in cells:
            flat += flatten(cells, item.model, f"{prefix}{item.name}_", local)
        else:
            flat.append(Element(prefix + item.name, local, item.model, item.params, item.value))
    return flat


def kind_of(item):
    if MOS.match(item.model):
        return "mos"
    if item.model in MIMS:
        return "mim"
    if item.model in RESISTORS:
        return "resistor"
    raise NetlistError(f"{item.name}: no rule for model {item.model}")


def device(kind, model, nets, parts):
    if kind == "mos":
        if len(nets) != 4:
            raise NetlistError(f"{parts[0].name}: a transistor needs 4 nets")
        drain, gate, source, bulk = nets
        return Device(kind, model, (gate, bulk), (drain, source), parts)
    if kind == "mim":
        return Device(kind, model, tuple(nets[:2]), (), parts)
    if len(nets) != 3:
        raise NetlistError(f"{parts[0].name}: a resistor needs 3 nets")
    return Device(kind, model, (nets[2],), tuple(nets[:2]), parts)


def schematic_devices(flat):
    grouped = defaultdict(list)
    for item in flat:
        if item.model in ("c", "r"):
            raise NetlistError(f"{item.name}: an ideal element in the schematic")
        kind = kind_of(item)
        key = (kind, item.model, tuple(item.nets)) if kind == "mim" else (item.name,)
        grouped[key].append(item)
    return [device(kind_of(parts[0]), parts[0].model, parts[0].nets, parts) for parts in grouped.values()]


def drawn_devices(cell):
    fingers, dummies, others, capacitors, resistors = defaultdict(list), defaultdict(list), [], [], []
    for item in cell.elements:
        if item.model == "c":
            capacitors.append(item)
        elif item.model == "r":
            resistors.append(item)
        elif kind_of(item) == "mos":
            drain, gate, source, bulk = item.nets
            if drain == gate == source:
                dummies[(drain, bulk, item.model, item.params.get("l"))].append(item)
            else:
                fingers[(gate, bulk, frozenset((drain, source)))].append(item)
        else:
            others.append(item)
    devices = []
    for parts in fingers.values():
        models = {part.model for part in parts}
        lengths = {number(part.params.get("l", "0")) for part in parts}
        if len(models) > 1 or len(lengths) > 1:
            raise NetlistError(f"fingers {', '.join(part.name for part in parts[:4])} share their nets "
                               f"but disagree in model or l")
        devices.append(device("mos", parts[0].model, parts[0].nets, parts))
    mims = defaultdict(list)
    for item in others:
        if kind_of(item) == "mim":
            mims[(item.model, tuple(item.nets))].append(item)
        else:
            devices.append(device("resistor", item.model, item.nets, [item]))
    devices += [device("mim", model, nets, parts) for (model, nets), parts in mims.items()]
    return devices, list(dummies.values()), capacitors, resistors


def extend(forward, backward, drawn, wanted):
    forward, backward = dict(forward), dict(backward)
    for net, name in zip(drawn, wanted):
        if forward.get(net, name) != name or backward.get(name, net) != net:
            return None
        forward[net], backward[name] = name, net
    return forward, backward


def fits(drawn, wanted, forward, backward):
    if drawn.kind != wanted.kind or drawn.model != wanted.model:
        return []
    found = []
    for either in {drawn.either, drawn.either[::-1]}:
        maps = extend(forward, backward, drawn.ordered + either, wanted.ordered + wanted.either)
        if maps:
            found.append(maps)
    return found


def match(wanted, drawn, forward, backward):
    """Pairs every schematic device with a drawn one, most constrained first, backtracking on ties."""
    if not wanted:
        return []
    choices = None
    for item in wanted:
        options = [(other, maps) for other in drawn for maps in fits(other, item, forward, backward)]
        if choices is None or len(options) < len(choices[1]):
            choices = (item, options)
        if len(options) <= 1:
            break
    item, options = choices
    for other, (ahead, back) in options:
        rest = match([w for w in wanted if w is not item], [d for d in drawn if d is not other], ahead, back)
        if rest is not None:
            return [(item, other, ahead)] + rest
    return None


def size_check(wanted, drawn):
    name = wanted.parts[0].name
    if wanted.kind == "mos":
        expected_w = number(wanted.parts[0].params.get("w", "0"))
        expected_ng = int(number(wanted.parts[0].params.get("ng", "1")))
        widths = {number(part.params.get("w", "0")) for part in drawn.parts}
        if any(number(part.params.get("m", "1")) != 1 for part in drawn.parts):
            raise NetlistError(f"{name}: a drawn finger carries m")
        if len(widths) != 1:
            raise NetlistError(f"{name}: drawn fingers of unequal w")
        total = len(drawn.parts) * widths.pop()
        lengths = {number(part.params.get("l", "0")) for part in drawn.parts}
        if len(drawn.parts) != expected_ng or abs(total - expected_w) > 1e-3 * expected_w:
            raise NetlistError(f"{name}: drawn as {len(drawn.parts)} fingers, {total * 1e6:.3g} um in all, "
                               f"against ng={expected_ng}, w={expected_w * 1e6:.3g} um")
        if lengths != {number(wanted.parts[0].params.get("l", "0"))}:
            raise NetlistError(f"{name}: drawn l differs from the schematic")
    elif wanted.kind == "mim":
        def area(parts):
            return sum(number(part.params["w"]) * number(part.params["l"]) for part in parts)
        if abs(area(drawn.parts) - area(wanted.parts)) > 0.01 * area(wanted.parts):
            raise NetlistError(f"{name}: drawn MIM area differs from the schematic by more than 1%")


def fringe(nets, model, parts):
    """The kit divides cfrw by ng, so an ng device has the outer fringe of one finger where Magic's
    separate fingers have it ng times; the other fingers' share is put back as fixed capacitors."""
    if model not in FRINGE:
        raise NetlistError(f"no outer fringe value for {model}")
    drain, gate, source, _ = nets
    finger = number(parts[0].params["w"])
    extra = (len(parts) - 1) * finger * FRINGE[model]
    return [((gate, drain), extra), ((gate, source), extra)] if extra else []


def merged_mos(name, nets, parts):
    shared = {key: value for key, value in parts[0].params.items() if key not in FINGER_ONLY}
    if any({key: value for key, value in part.params.items() if key not in FINGER_ONLY} != shared
           for part in parts):
        raise NetlistError(f"{name}: fingers disagree in {', '.join(sorted(shared))}")
    width = sum(number(part.params["w"]) for part in parts)
    extra = "".join(f" {key}={value}" for key, value in shared.items())
    return (f"{name} {' '.join(nets)} {parts[0].model} w={width * 1e6:.6g}u l={parts[0].params['l']} "
            f"ng={len(parts)}{extra}")


def params_text(item):
    return "".join(f" {key}={value}" for key, value in item.params.items())


def merge(extracted, schematic, name):
    drawn_cells, schematic_cells = read_cells(extracted), read_cells(schematic)
    for path, cells in ((extracted, drawn_cells), (schematic, schematic_cells)):
        if name not in cells:
            raise NetlistError(f"{path} has no subcircuit {name}")
    ports = schematic_cells[name].ports
    if drawn_cells[name].ports != ports:
        raise NetlistError(f"ports differ: drawn {' '.join(drawn_cells[name].ports)}, schematic {' '.join(ports)}")

    wanted = schematic_devices(flatten(schematic_cells, name))
    drawn, dummies, capacitors, resistors = drawn_devices(drawn_cells[name])
    if len(drawn) != len(wanted):
        raise NetlistError(f"{len(drawn)} drawn devices after merging fingers, {len(wanted)} in the schematic")

    # nets that the extraction already named after the schematic anchor the match
    schematic_nets = {net for item in wanted for net in item.ordered + item.either}
    drawn_nets = {net for item in drawn for net in item.ordered + item.either}
    anchors = {net: net for net in drawn_nets & schematic_nets}
    pairs = match(wanted, drawn, anchors, dict(anchors))
    if pairs is None:
        raise NetlistError("no assignment of drawn devices to schematic devices agrees with the nets")
    forward = pairs[-1][2] if pairs else anchors
    pairs.sort(key=lambda pair: wanted.index(pair[0]))

    fringes = []
    lines = [f"* {name}, extracted, fingers merged into the schematic's devices",
             f".subckt {name} {' '.join(ports)}"]
    for wanted_device, drawn_device, _ in pairs:
        size_check(wanted_device, drawn_device)
        first = wanted_device.parts[0]
        if wanted_device.kind == "mos":
            lines.append(merged_mos(first.name, first.nets, drawn_device.parts))
            fringes += fringe(first.nets, first.model, drawn_device.parts)
            continue
        names = [part.name for part in wanted_device.parts]
        if len(names) != len(drawn_device.parts):
            names = [f"{names[0]}_{index}" for index in range(1, len(drawn_device.parts) + 1)]
        for unit_name, part in zip(names, drawn_device.parts):
            nets = [forward.get(net, net) for net in part.nets]
            lines.append(f"{unit_name} {' '.join(nets)} {part.model}{params_text(part)}")

    used = set()
    for parts in dummies:
        net = forward.get(parts[0].nets[0], parts[0].nets[0])
        label = f"xdummy_{net}"
        while label in used:
            label += "_"
        used.add(label)
        nets = [net, net, net, forward.get(parts[0].nets[3], parts[0].nets[3])]
        lines.append(merged_mos(label, nets, parts))
        fringes += fringe(nets, parts[0].model, parts)

    for item in resistors:
        nets = [forward.get(net, net) for net in item.nets]
        if "0" not in nets:
            raise NetlistError(f"{item.name}: wire resistance; extract with parasitics = \"c\"")
        lines.append(f"{item.name} {' '.join(nets)} {item.value:.6g}")

    totals = defaultdict(float)
    for item in capacitors:
        ends = sorted(forward.get(net, net) for net in item.nets)
        if ends[0] != ends[1]:
            totals[tuple(ends)] += item.value
    for index, (ends, value) in enumerate(sorted(totals.items())):
        lines.append(f"c{index} {ends[0]} {ends[1]} {value:.6g}")
    added = defaultdict(float)
    for ends, value in fringes:
        if ends[0] != ends[1]:
            added[tuple(sorted(ends))] += value
    for index, (ends, value) in enumerate(sorted(added.items())):
        lines.append(f"cfringe{index} {ends[0]} {ends[1]} {value:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", sum(totals.values()), sum(item.value for item in capacitors), sum(added.values())


def main(arguments):
    if len(arguments) != 4:
        print("usage: merge_extracted.py EXTRACTED SCHEMATIC CELL OUTPUT", file=sys.stderr)
        return 2
    extracted, schematic, name, output = arguments
    try:
        text, kept, found, added = merge(extracted, schematic, name)
    except NetlistError as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    print(f"merge_extracted: {output}, {kept * 1e15:.1f} fF of the extracted {found * 1e15:.1f} fF kept, "
          f"{added * 1e15:.1f} fF of finger fringe added")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
