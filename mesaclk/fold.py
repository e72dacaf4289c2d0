"""Netlist folds for the loop bench"""

import re
from collections import defaultdict
from dataclasses import dataclass, field

from mesaclk.spice import spice_number

RAILS = {"0", "gnd", "vdd", "vss"}

class FoldError(ValueError):
    pass


@dataclass
class Element:
    line: str
    name: str
    nodes: list
    rest: list
    kind: str

    @property
    def cell(self):
        return self.rest[0].lower() if self.kind == "x" else None


@dataclass
class Block:
    name: str
    ports: list
    start: int
    end: int
    body: list = field(default_factory=list)


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] = lines[-1].rstrip() + " " + raw.lstrip()[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_element(line):
    words = line.split("$")[0].split()
    if not words:
        raise FoldError(f"empty element line {line!r}")
    kind = words[0][0].lower()
    if kind == "n":
        count = 4
    elif kind in "cri":
        count = 2
    elif kind == "x":
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) < 2:
            raise FoldError(f"unreadable instance {line!r}")
        count = len(plain) - 1
    else:
        raise FoldError(f"element {words[0]} of a kind the fold does not know")
    if len(words) < count + 2:
        raise FoldError(f"unreadable element {line!r}")
    nodes = [w.lower() for w in words[1:count + 1]]
    if any("=" in node or "{" in node for node in nodes):
        raise FoldError(f"unreadable element {line!r}")
    return Element(line, words[0], nodes, words[count + 1:], kind)


def find_block(lines, name):
    """The one .subckt NAME block in the logical lines, its elements parsed."""
    found = []
    for index, line in enumerate(lines):
        words = line.split("$")[0].split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            found.append(index)
    if len(found) != 1:
        raise FoldError(f"the netlist defines subcircuit {name} {len(found)} times")
    start = found[0]
    block = Block(name, [w.lower() for w in lines[start].split("$")[0].split()[2:]], start, -1)
    for index in range(start + 1, len(lines)):
        words = lines[index].split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".ends":
            block.end = index
            break
        if head.startswith("."):
            raise FoldError(f"{name} holds a '{words[0]}' line")
        block.body.append((index, parse_element(lines[index])))
    if block.end < 0:
        raise FoldError(f"subcircuit {name} has no .ends")
    if any("=" in port for port in block.ports):
        raise FoldError(f"subcircuit {name} takes parameters")
    return block


def subckt_ports(lines, name):
    return find_block(lines, name).ports


def count_devices(lines, name, depth=0):
    """Kit devices in one subcircuit, instances expanded; a device with m=k counts k times."""
    if depth > 10:
        raise FoldError(f"subcircuit {name} nests too deep")
    total = 0
    for _, element in find_block(lines, name).body:
        if element.kind == "n":
            multiple = [w for w in element.rest if w.lower().startswith("m=")]
            total += int(float(multiple[0][2:])) if multiple else 1
        elif element.kind == "x":
            total += count_devices(lines, element.cell, depth + 1)
    return total


def instance_count(lines, name, depth=0):
    """Kit device instances in one subcircuit, instances expanded."""
    if depth > 10:
        raise FoldError(f"subcircuit {name} nests too deep")
    total = 0
    for _, element in find_block(lines, name).body:
        if element.kind == "n":
            total += 1
        elif element.kind == "x":
            total += instance_count(lines, element.cell, depth + 1)
    return total


# trim units

@dataclass
class Fold:
    text: str
    groups: list
    before: int
    after: int

    def describe(self):
        parts = [f"units {g[0]}-{g[-1]} as one unit with m={len(g)}" if len(g) > 1 else f"unit {g[0]} as it is"
                 for g in self.groups]
        return (f"trim units folded by gate level: {', '.join(parts)}; the pump has {self.after} kit device "
                f"instances in place of {self.before}")


def trim_ports(block):
    trims = {}
    for port in block.ports:
        match = re.fullmatch(r"trim(\d+)", port)
        if match:
            trims[int(match.group(1))] = port
    if len(trims) < 2 or sorted(trims) != list(range(len(trims))):
        raise FoldError(f"{block.name} has no run of trim ports trim0 to trimN")
    return [trims[k] for k in range(len(trims))]


def find_units(block):
    """Elements of each trim unit: those reached from its trim port through nodes no other unit reaches."""
    trims = trim_ports(block)
    fixed = set(block.ports) | RAILS
    elements = [element for _, element in block.body]
    by_node = defaultdict(list)
    for position, element in enumerate(elements):
        for node in element.nodes:
            by_node[node].append(position)

    # seed each unit with the elements on its trim port
    member = {}
    frontier = {}
    for k, port in enumerate(trims):
        frontier[k] = by_node.get(port, [])
        if not frontier[k]:
            raise FoldError(f"nothing in {block.name} is on {port}")
        for position in frontier[k]:
            if position in member:
                raise FoldError(f"{elements[position].name} sits on two trim ports")
            member[position] = k

    # grow each unit through the nodes that it alone reaches, round by round
    owner = {}
    while any(frontier.values()):
        reached = defaultdict(set)
        for k, positions in frontier.items():
            for position in positions:
                for node in elements[position].nodes:
                    if node in fixed:
                        continue
                    if node in owner:
                        if owner[node] not in (k, None):
                            raise FoldError(f"node {node} joins trim units {owner[node]} and {k}")
                        continue
                    reached[node].add(k)
        frontier = {k: [] for k in frontier}
        for node, units in reached.items():
            if len(units) > 1:
                owner[node] = None
                continue
            k = units.pop()
            owner[node] = k
            for position in by_node[node]:
                if position in member:
                    if member[position] != k:
                        raise FoldError(f"{elements[position].name} joins trim units {member[position]} and {k}")
                    continue
                member[position] = k
                frontier[k].append(position)

    units = [[] for _ in trims]
    for position in sorted(member):
        units[member[position]].append(position)
    private = [{node for node, k in owner.items() if k == unit} for unit in range(len(trims))]
    if max(len(unit) for unit in units) * len(trims) > len(elements):
        raise FoldError(f"the trim units of {block.name} take in most of the subcircuit")
    return units, private, elements, trims


def _canonical(element, k, private, port):
    def strip(word):
        return re.sub(rf"(?<![0-9]){k}(?![0-9])", "#", word, count=1)
    nodes = ["trim#" if node == port else strip(node) if node in private else node for node in element.nodes]
    return " ".join([element.kind, strip(element.name.lower())] + nodes + [w.lower() for w in element.rest])


def _scaled(element, count):
    if element.kind == "n":
        if any(w.lower().startswith("m=") for w in element.rest):
            raise FoldError(f"{element.name} already has a multiplier")
        return " ".join([element.name] + element.nodes + element.rest + [f"m={count}"])
    if element.kind in "cr" and len(element.rest) == 1:
        value = element.rest[0]
        factor = count if element.kind == "c" else 1 / count
        if value.startswith("{") and value.endswith("}"):
            scaled = f"{{{factor:.12g}*({value[1:-1]})}}"
        else:
            try:
                scaled = f"{spice_number(value) * factor:.9g}"
            except ValueError:
                raise FoldError(f"unreadable value of {element.name}") from None
        return " ".join([element.name] + element.nodes + [scaled])
    raise FoldError(f"{element.name} in a trim unit cannot be folded")


def fold_trim(text, code, cell="cp"):
    """The netlist with the trim units of `cell` folded for one thermometer code.

    Units 0 to code - 1 have their gates high and the rest low. Each group of units at one
    level becomes its first unit, each kit device with m= the group's size and each wire
    capacitor scaled by it. Anything the fold does not recognise raises FoldError.
    """
    lines = logical_lines(text)
    block = find_block(lines, cell)
    units, private, elements, trims = find_units(block)
    if not isinstance(code, int) or not 0 <= code <= len(trims):
        raise FoldError(f"trim code {code!r} is outside 0 to {len(trims)}")

    # every unit must be the first one with its index changed
    shapes = [sorted(_canonical(elements[p], k, private[k], trims[k]) for p in unit)
              for k, unit in enumerate(units)]
    for k, shape in enumerate(shapes):
        if shape != shapes[0]:
            raise FoldError(f"trim unit {k} of {cell} is not a copy of unit 0")
        if not any(elements[p].kind == "n" for p in units[k]):
            raise FoldError(f"trim unit {k} of {cell} holds no device")

    groups = [group for group in (list(range(code)), list(range(code, len(trims)))) if group]
    folded = []
    for group in groups:
        folded += [_scaled(elements[p], len(group)) if len(group) > 1 else elements[p].line
                   for p in units[group[0]]]

    # write the block with the folded units where the first unit stood
    unit_lines = {block.body[p][0] for unit in units for p in unit}
    first = min(unit_lines)
    out = lines[:block.start + 1]
    for index in range(block.start + 1, block.end):
        if index == first:
            out.append(f"* trim units folded for code {code}")
            out += folded
        if index not in unit_lines:
            out.append(lines[index])
    out += lines[block.end:]
    result = "\n".join(out) + "\n"
    before = instance_count(lines, cell)
    after = instance_count(logical_lines(result), cell)
    return Fold(result, groups, before, after)


# blocks of the core

@dataclass
class CoreBlock:
    instance: str
    cell: str
    devices: int
    instances: int


def core_blocks(text, top="core"):
    """Every instance of the core with its cell, its kit devices and its device instances.

    Raises on anything under the core, at any depth, that is not a kit device, a capacitor, a
    resistor or an instance, so that no source can stand in for a block.
    """
    lines = logical_lines(text)

    def check(name, path, depth=0):
        if depth > 10:
            raise FoldError(f"subcircuit {name} nests too deep")
        for _, element in find_block(lines, name).body:
            if element.kind == "x":
                check(element.cell, f"{path}.{element.name}", depth + 1)
            elif element.kind not in "ncr":
                raise FoldError(f"{path}.{element.name} is a source, not a transistor")

    blocks = []
    for _, element in find_block(lines, top).body:
        if element.kind == "x":
            check(element.cell, element.name)
            blocks.append(CoreBlock(element.name, element.cell, count_devices(lines, element.cell),
                                    instance_count(lines, element.cell)))
        elif element.kind not in "cr":
            raise FoldError(f"{top} holds {element.name}, which is not a block, a capacitor or a resistor")
    if not blocks:
        raise FoldError(f"{top} holds no block")
    return blocks


def describe_blocks(blocks):
    """One line naming every block and its kit devices, repeated blocks together."""
    by_cell = {}
    for block in blocks:
        by_cell.setdefault(block.cell, []).append(block)
    parts = []
    for cell, group in by_cell.items():
        names = " ".join(block.instance for block in group)
        each = group[0]
        if each.devices == 0:
            counts = "R and C only"
        elif each.devices == each.instances:
            counts = f"{each.devices} devices"
        else:
            counts = f"{each.devices} devices as {each.instances} instances"
        parts.append(f"{cell} {names} ({counts}{' each' if len(group) > 1 else ''})")
    devices = sum(block.devices for block in blocks)
    instances = sum(block.instances for block in blocks)
    return (f"{len(blocks)} blocks, {devices} kit devices as {instances} instances, no source in any block: "
            + ", ".join(parts))
