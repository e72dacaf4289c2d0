"""Threshold mismatch for the benches"""

import hashlib
import math
import re
import tomllib
from pathlib import Path

import numpy as np

# The offset goes on every BSIM-CMG device as the instance parameter delvtrand.
# Measured with the kit's tt models (nfin=2, Vgs=0.35 V, Vds=0.7 V): delvtrand=+50 mV
# lowers |Vth| by 50 mV on nmos_lvt and pmos_lvt alike and raises the current
# (12.8 to 21.7 uA, 9.6 to 16.5 uA). A bench that wants a higher threshold passes a
# negative value.
SIGMA_MV = 25.0

SUBCKT = re.compile(r"^\s*\.subckt\s", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\b", re.IGNORECASE)
COMMENT = re.compile(r"(^|\s)\$.*$")
SPACED_EQUALS = re.compile(r"\s*=\s*")


class MismatchError(ValueError):
    pass


def draw(seed, path, nfin, sigma_mv=SIGMA_MV):
    """Offset in volts for one device, fixed by seed and path alone."""
    if nfin <= 0:
        raise MismatchError(f"{path}: nfin {nfin} is not positive")
    key = hashlib.sha256(f"{int(seed)}:{path.lower()}".encode()).digest()
    generator = np.random.default_rng(int.from_bytes(key[:16], "little"))
    return float(generator.normal(0.0, sigma_mv * 1e-3 / math.sqrt(nfin)))


def _logical_lines(text):
    """Lines with their continuations joined, as (code, comment), code None on a comment line."""
    entries = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not entries or entries[-1][0] is None:
                raise MismatchError(f"continuation with nothing to continue: {raw!r}")
            code, comment = _split_comment(stripped[1:])
            entries[-1][0].append(code)
            entries[-1][1].append(comment)
        elif not stripped or stripped.startswith("*") or stripped.startswith("$"):
            entries.append((None, raw))
        else:
            code, comment = _split_comment(raw)
            entries.append(([code], [comment]))
    for parts, comments in entries:
        if parts is None:
            yield None, comments
        else:
            code = " ".join(p.strip() for p in parts if p.strip())
            yield SPACED_EQUALS.sub("=", code), " ".join(c for c in comments if c)


def _split_comment(text):
    match = COMMENT.search(text)
    if not match:
        return text, ""
    return text[:match.start()], text[match.start():].strip()


def _subckt_name(tokens):
    """Last token of an X-line that is not a parameter."""
    names = [t for t in tokens[1:] if "=" not in t and not t.endswith(":")]
    if not names:
        raise MismatchError(f"instance {tokens[0]} names no subcircuit")
    return names[-1]


def _nfin(tokens):
    nfin = 1.0
    for token in tokens[1:]:
        if "=" not in token:
            continue
        key, value = token.split("=", 1)
        key = key.lower()
        if key == "delvtrand":
            raise MismatchError(f"{tokens[0]} already has delvtrand")
        if key == "m" and value != "1":
            raise MismatchError(f"{tokens[0]} has m={value}; its copies need offsets of their own")
        if key == "nfin":
            try:
                nfin = float(value)
            except ValueError:
                raise MismatchError(f"{tokens[0]}: nfin={value} is not a number") from None
    return nfin


def _parse(text):
    """Subcircuit blocks of a netlist: name -> (header, [(code, comment)])."""
    blocks = {}
    current = None
    for code, comment in _logical_lines(text):
        if code is None:
            if current is not None:
                blocks[current][1].append((None, comment))
            continue
        if INCLUDE.match(code):
            raise MismatchError(f"cannot see into {code.split()[0]}: {code!r}")
        if SUBCKT.match(code):
            if current is not None:
                raise MismatchError(f".subckt inside .subckt {current}")
            tokens = code.split()
            if len(tokens) < 2:
                raise MismatchError(f".subckt without a name: {code!r}")
            current = tokens[1].lower()
            if current in blocks:
                raise MismatchError(f"subcircuit {current} defined twice")
            blocks[current] = (code, [])
            continue
        if ENDS.match(code):
            if current is None:
                raise MismatchError(f".ends without .subckt: {code!r}")
            current = None
            continue
        if current is not None:
            blocks[current][1].append((code, comment))
    if current is not None:
        raise MismatchError(f".subckt {current} is not closed")
    return blocks


def _has_devices(blocks, name, trail=()):
    if name in trail:
        raise MismatchError(f"subcircuit {name} instantiates itself")
    if name not in blocks:
        raise MismatchError(f"unknown subcircuit {name}")
    for code, _ in blocks[name][1]:
        if code is None:
            continue
        first = code[0].lower()
        if first == "n":
            return True
        if first == "x" and _has_devices(blocks, _subckt_name(code.split()).lower(), trail + (name,)):
            return True
    return False


def _copy_name(name, path):
    return f"{name}__{path.replace('.', '__')}"


def _rewrite(code, blocks, path, seed, sigma_mv, copies):
    """One line at a given path, with an offset or a renamed subcircuit."""
    tokens = code.split()
    first = tokens[0][0].lower()
    if first == "n":
        device = f"{path}.{tokens[0]}".lower().lstrip(".")
        value = draw(seed, device, _nfin(tokens), sigma_mv)
        return f"{code.rstrip()} delvtrand={value:.6e}"
    if first == "x":
        subckt = _subckt_name(tokens).lower()
        if not _has_devices(blocks, subckt):
            return code
        inner = f"{path}.{tokens[0]}".lower().lstrip(".")
        copy = _copy_name(subckt, inner)
        _expand(blocks, subckt, inner, seed, sigma_mv, copies)
        index = len(tokens) - 1 - [t.lower() for t in reversed(tokens)].index(subckt)
        tokens[index] = copy
        return " ".join(tokens)
    return code


def _expand(blocks, name, path, seed, sigma_mv, copies):
    copy = _copy_name(name, path)
    if copy in copies:
        raise MismatchError(f"two instance paths give the subcircuit name {copy}")
    copies[copy] = None
    header, body = blocks[name]
    header_tokens = header.split()
    header_tokens[1] = copy
    lines = [" ".join(header_tokens)]
    for code, comment in body:
        if code is None:
            lines.append(comment)
            continue
        line = _rewrite(code, blocks, path, seed, sigma_mv, copies)
        lines.append(f"{line} {comment}".rstrip())
    lines.append(f".ends {copy}")
    copies[copy] = "\n".join(lines)


def apply(netlist_text, instances_text, seed, sigma_mv=SIGMA_MV):
    """Netlist with per-instance copies carrying delvtrand, and the instance lines that use them."""
    blocks = _parse(netlist_text)
    copies = {}
    out = []
    for code, comment in _logical_lines(instances_text):
        if code is None:
            out.append(comment)
            continue
        if SUBCKT.match(code) or ENDS.match(code):
            raise MismatchError(f"subcircuit definition among the instances: {code!r}")
        line = _rewrite(code, blocks, "", seed, sigma_mv, copies)
        out.append(f"{line} {comment}".rstrip())
    if not copies and not any(
        code and code[0].lower() == "n" for code, _ in _logical_lines(instances_text)
    ):
        raise MismatchError("no device found under the instances")
    netlist = netlist_text.rstrip("\n") + "\n\n* mismatch copies, seed " + str(int(seed)) + "\n"
    netlist += "\n\n".join(copies.values()) + "\n"
    return netlist, "\n".join(out) + "\n"


def _without_subckt(netlist_text, name):
    """The netlist text with the definition of one subcircuit cut out."""
    lines = netlist_text.splitlines()
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if start is None:
            if SUBCKT.match(line) and len(tokens) > 1 and tokens[1].lower() == name:
                start = index
        elif ENDS.match(line):
            return "\n".join(lines[:start] + lines[index + 1:]) + "\n"
    raise MismatchError(f"subcircuit {name} is not in the netlist")


def seeded(netlist_text, cell, path, seed, sigma_mv=SIGMA_MV):
    """Netlist in which subcircuit cell carries the offsets that it has as instance path.

    The cell keeps its name, so a deck that instantiates it (or a part of a larger
    cell, given that part's full path) needs no other change, and two decks that
    name the same path draw the same offsets.
    """
    blocks = _parse(netlist_text)
    name = cell.lower()
    path = path.lower()
    if name not in blocks:
        raise MismatchError(f"unknown subcircuit {name}")
    if not path or " " in path:
        raise MismatchError(f"{path!r} is not an instance path")
    copies = {}
    _expand(blocks, name, path, seed, sigma_mv, copies)
    top = copies.pop(_copy_name(name, path)).splitlines()
    top[0] = " ".join([top[0].split()[0], cell] + top[0].split()[2:])
    top[-1] = f".ends {cell}"
    netlist = _without_subckt(netlist_text, name).rstrip("\n")
    netlist += f"\n\n* mismatch copies, seed {int(seed)}, {cell} as {path}\n"
    netlist += "\n\n".join(list(copies.values()) + ["\n".join(top)]) + "\n"
    return netlist


# fixed parts

class FixedPart:
    """One cell with set offsets (V) on some of its devices, every other device nominal.

    It takes a seed's place in the benches that stage a netlist: apply() gives the netlist with
    the offsets written as delvtrand.
    """

    def __init__(self, name, cell, offsets):
        if not offsets:
            raise MismatchError(f"part {name} sets no offsets")
        for device, value in offsets.items():
            if not (isinstance(value, float) and math.isfinite(value)):
                raise MismatchError(f"part {name}: {device} has an offset of {value!r}")
        if len({device.lower() for device in offsets}) != len(offsets):
            raise MismatchError(f"part {name}: a device is named twice")
        self.name = name
        self.cell = cell.lower()
        self.offsets = dict(offsets)

    def __repr__(self):
        return f"FixedPart({self.name!r}, {self.cell!r}, {len(self.offsets)} devices)"

    def apply(self, netlist_text):
        """The netlist with each device's offset added to its line in the cell."""
        devices = cell_devices(netlist_text, self.cell)
        offsets = {device.lower(): value for device, value in self.offsets.items()}
        missing = sorted(set(offsets) - set(devices))
        if missing:
            raise MismatchError(f"part {self.name}: {', '.join(missing)} not in subcircuit {self.cell}")
        lines = []
        inside = False
        done = set()
        written = False
        for line in netlist_text.splitlines():
            tokens = line.split()
            if written and line.lstrip().startswith("+"):
                raise MismatchError(f"part {self.name}: a device line is continued: {line!r}")
            written = False
            if SUBCKT.match(line) and len(tokens) > 1:
                inside = tokens[1].lower() == self.cell
            elif ENDS.match(line):
                inside = False
            elif inside and tokens and tokens[0].lower() in offsets:
                device = tokens[0].lower()
                match = COMMENT.search(line)
                code, comment = (line[:match.start()], line[match.start():]) if match else (line, "")
                line = f"{code.rstrip()} delvtrand={offsets[device]:.6e}{comment}"
                done.add(device)
                written = True
            lines.append(line)
        if done != set(offsets):
            raise MismatchError(f"part {self.name}: {', '.join(sorted(set(offsets) - done))} "
                                f"not written")
        return "\n".join(lines) + "\n"


def cell_devices(netlist_text, cell):
    """Fin count of each device of a subcircuit, by lower-case device name."""
    blocks = _parse(netlist_text)
    if cell.lower() not in blocks:
        raise MismatchError(f"unknown subcircuit {cell}")
    devices = {}
    for code, _ in blocks[cell.lower()][1]:
        if code is None or code[0].lower() != "n":
            continue
        tokens = code.split()
        devices[tokens[0].lower()] = _nfin(tokens)
    return devices


def section_devices(netlist_text, cell, heading):
    """Devices of a subcircuit from a comment line '* heading' to the next blank line, lower case."""
    blocks = _parse(netlist_text)
    if cell.lower() not in blocks:
        raise MismatchError(f"unknown subcircuit {cell}")
    found = None
    for code, comment in blocks[cell.lower()][1]:
        if code is None:
            if comment.strip().lstrip("*").strip().lower() == heading.lower():
                if found is not None:
                    raise MismatchError(f"subcircuit {cell} has two sections '{heading}'")
                found = []
            elif found and not comment.strip():
                break
            continue
        if found is not None and code[0].lower() == "n":
            found.append(code.split()[0].lower())
    if not found:
        raise MismatchError(f"subcircuit {cell} has no devices under '* {heading}'")
    return found


def part_offsets(sigmas, parts, nfins, sigma_mv=SIGMA_MV):
    """Offset (V) of each device from figures in sigma units, each part of a split device with its figure.

    sigmas maps a device to its figure, parts a device to the devices that take its place, and
    nfins a device to its fin count. A device's sigma is sigma_mv over the root of its own fins.
    """
    offsets = {}
    taken = set()
    for device, figure in sigmas.items():
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise MismatchError(f"{device}: {figure!r} is not a figure in sigma units")
        names = parts.get(device, [device])
        if not names or not all(isinstance(name, str) for name in names):
            raise MismatchError(f"{device}: its parts {names!r} are not a list of device names")
        for name in names:
            key = name.lower()
            if key in taken:
                raise MismatchError(f"{name} is given twice")
            if key not in nfins:
                raise MismatchError(f"{name} is not a device of the cell")
            taken.add(key)
            offsets[name] = float(figure) * sigma_mv * 1e-3 / math.sqrt(nfins[key])
    unknown = sorted(set(parts) - set(sigmas))
    if unknown:
        raise MismatchError(f"parts given for {', '.join(unknown)}, which have no figure")
    return offsets


def load_part(path, netlist_text, source_text):
    """FixedPart from a TOML file of figures in sigma units, checked against the netlist's cell.

    Every device under the file's section heading in the cell's source, which keeps its comments
    where the netlist that signoff writes does not, must carry a figure.
    """
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MismatchError(f"{path}: {error}") from None
    for key, kind in (("name", str), ("cell", str), ("section", str), ("sigma", dict)):
        if not isinstance(data.get(key), kind):
            raise MismatchError(f"{path}: {key} is missing or not a {kind.__name__}")
    unknown = sorted(set(data) - {"name", "cell", "section", "sigma", "parts"})
    if unknown:
        raise MismatchError(f"{path}: unknown keys {', '.join(unknown)}")
    parts = data.get("parts", {})
    if not isinstance(parts, dict):
        raise MismatchError(f"{path}: parts is not a table")
    nfins = cell_devices(netlist_text, data["cell"])
    offsets = part_offsets(data["sigma"], parts, nfins)
    section = section_devices(source_text, data["cell"], data["section"])
    given = {device.lower() for device in offsets}
    bare = sorted(set(section) - given)
    outside = sorted(given - set(section))
    if bare or outside:
        raise MismatchError(f"{path}: devices under '{data['section']}' without a figure: {bare}, "
                            f"figures outside it: {outside}")
    return FixedPart(data["name"], data["cell"], offsets)
