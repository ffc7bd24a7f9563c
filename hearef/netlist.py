"""Connectivity checks of the hand-written SPICE cells.

We read every cells/NAME.spice, flatten from the top cell down to kit devices
and report wiring slips that the simulator would only show as a singular
matrix or a wrong operating point, such as a port that a parent never passed
down or a gate net with no DC path.
"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

TOP_CELL = "hearef"
TOP_PORTS = ("VDD", "VSS", "VREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "EN")

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40".lower()

KIT_NODES = {NFET: 4, PFET: 4, RESISTOR: 3, CAPACITOR: 2, PNP: 3}
MOS_MODELS = (NFET, PFET)
MOS_PARAMS = ("w", "l", "ad", "as", "pd", "ps")
MULT_PARAMS = ("m", "mult")
GLOBAL_GROUND = ("0", "gnd")

# Node counts of elements that are not allowed in cells, only used to count
# which nets they touch.
OTHER_NODES = {
    "b": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "j": 3, "k": 0,
    "l": 2, "m": 4, "q": 3, "r": 2, "s": 4, "t": 4, "v": 2, "w": 2, "z": 3,
}

STRUCTURE_CARDS = {".subckt", ".ends", ".param"}
OTHER_CARDS = {
    ".include", ".inc", ".lib", ".endl", ".end", ".model", ".global",
    ".option", ".options", ".func", ".csparam", ".temp", ".ic", ".nodeset",
    ".save", ".tran", ".dc", ".ac", ".op", ".noise", ".meas", ".measure",
    ".print", ".plot", ".probe", ".title", ".control", ".endc",
}

NAME = r"[^\s{}'\"=(),]+"
NAME_RE = re.compile(NAME + r"\Z")
ELEMENT_RE = re.compile(r"[A-Za-z]" + r"[^\s{}'\"=(),]*\Z")
KEY_RE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
NUMBER_RE = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?[A-Za-z]*\Z")
INLINE_COMMENT_RE = re.compile(r"(?:^|\s)[$;]")
WIRE_LOAD_RE = re.compile(r"estimated\s+wire\s+loads?", re.IGNORECASE)


class NetlistError(Exception):
    """A netlist that cannot be read."""

    def __init__(self, path: Path | str, line: int | None, message: str):
        self.path = Path(path)
        self.line = line
        self.message = message
        where = f"{path}:{line}" if line else f"{path}"
        super().__init__(f"{where}: {message}")


@dataclass(frozen=True)
class Finding:
    path: Path
    line: int
    rule: str
    message: str

    def __str__(self) -> str:
        where = f"{self.path}:{self.line}" if self.line else f"{self.path}"
        return f"{where}: {self.rule}: {self.message}"


@dataclass
class Element:
    name: str
    nodes: list[str]
    model: str | None
    value: str | None
    params: dict[str, str]
    comment: str
    path: Path
    line: int
    extra: list[str] = field(default_factory=list)

    @property
    def kind(self) -> str:
        return self.name[0].lower()


@dataclass
class Card:
    name: str
    tokens: list[str]
    path: Path
    line: int


@dataclass
class Subckt:
    name: str
    ports: list[str]
    path: Path
    line: int
    elements: list[Element] = field(default_factory=list)
    cards: list[Card] = field(default_factory=list)
    ended: bool = False

    @property
    def key(self) -> str:
        return self.name.lower()


@dataclass
class CellFile:
    path: Path
    subckts: list[Subckt] = field(default_factory=list)
    outside: list[Element | Card] = field(default_factory=list)


@dataclass
class Statement:
    text: str
    comment: str
    line: int


# Reader

def _statements(path: Path, text: str) -> list[Statement]:
    statements: list[Statement] = []
    lead = ""
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped:
            lead = ""
            continue
        if stripped.startswith("*"):
            lead = stripped.lstrip("*").strip()
            continue
        match = INLINE_COMMENT_RE.search(raw)
        body, inline = (raw[:match.start()], raw[match.end():]) if match else (raw, "")
        body = body.strip()
        inline = inline.strip()
        if stripped.startswith("+"):
            if not statements:
                raise NetlistError(path, number, "continuation line with nothing to continue")
            previous = statements[-1]
            previous.text += " " + body[1:]
            previous.comment = " ".join(part for part in (previous.comment, inline) if part)
            continue
        if not body:
            continue
        comment = " ".join(part for part in (lead, inline) if part)
        statements.append(Statement(body, comment, number))
    return statements


def _split(path: Path, line: int, text: str) -> list[str]:
    text = re.sub(r"\s*=\s*", "=", text)
    tokens: list[str] = []
    current = ""
    closing: list[str] = []
    for char in text:
        if closing:
            current += char
            if char == closing[-1]:
                closing.pop()
            elif char == "{" and closing[-1] == "}":
                closing.append("}")
            continue
        if char.isspace():
            if current:
                tokens.append(current)
            current = ""
            continue
        if char == "{":
            closing.append("}")
        elif char in "'\"":
            closing.append(char)
        elif char == "}":
            raise NetlistError(path, line, f"unbalanced '}}' in {text!r}")
        current += char
    if closing:
        opener = "{" if closing[0] == "}" else closing[0]
        raise NetlistError(path, line, f"unclosed {opener!r} in {text!r}")
    if current:
        tokens.append(current)
    return tokens


def _parse_param(path: Path, line: int, token: str) -> tuple[str, str]:
    key, _, value = token.partition("=")
    if not KEY_RE.match(key):
        raise NetlistError(path, line, f"bad parameter name in {token!r}")
    if not value:
        raise NetlistError(path, line, f"parameter {key!r} has no value")
    if "=" in value and value[0] not in "{'\"":
        raise NetlistError(path, line, f"cannot read parameter {token!r}")
    return key.lower(), value


def _parse_fields(path: Path, line: int, tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    positional: list[str] = []
    params: dict[str, str] = {}
    for token in tokens:
        if "=" in token and token[0] not in "{'\"":
            key, value = _parse_param(path, line, token)
            if key in params:
                raise NetlistError(path, line, f"parameter {key!r} is given twice")
            params[key] = value
            continue
        if params:
            raise NetlistError(path, line, f"{token!r} follows the parameters")
        positional.append(token)
    return positional, params


def _check_names(path: Path, line: int, names: list[str], what: str) -> None:
    for name in names:
        if not NAME_RE.match(name):
            raise NetlistError(path, line, f"{name!r} is not a valid {what}")


def _parse_element(path: Path, statement: Statement, tokens: list[str]) -> Element:
    line = statement.line
    name = tokens[0]
    if not ELEMENT_RE.match(name):
        raise NetlistError(path, line, f"cannot read line starting with {name!r}")
    positional, params = _parse_fields(path, line, tokens[1:])
    kind = name[0].lower()
    model = value = None
    extra: list[str] = []

    if kind == "x":
        if not positional:
            raise NetlistError(path, line, f"instance {name} names no subcircuit")
        nodes, model = positional[:-1], positional[-1]
        _check_names(path, line, [model], "subcircuit name")
    elif kind == "c":
        if len(positional) < 3:
            raise NetlistError(path, line, f"capacitor {name} needs two nodes and a value")
        nodes, value, extra = positional[:2], positional[2], positional[3:]
    else:
        count = OTHER_NODES.get(kind, 2)
        nodes, extra = positional[:count], positional[count:]

    _check_names(path, line, nodes, "node name")
    return Element(name, nodes, model, value, params, statement.comment, path, line, extra)


def read_cell_file(path: Path | str) -> CellFile:
    """Read one cell file, raising NetlistError on anything it cannot parse."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise NetlistError(path, None, "file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(path, None, f"cannot read file ({error})") from None

    cell = CellFile(path)
    stack: list[Subckt] = []
    in_control = False

    for statement in _statements(path, text):
        line = statement.line
        tokens = _split(path, line, statement.text)
        first = tokens[0].lower()

        if in_control:
            if first == ".endc":
                in_control = False
            continue

        if first.startswith("."):
            if first not in STRUCTURE_CARDS and first not in OTHER_CARDS:
                raise NetlistError(path, line, f"unknown control card {tokens[0]!r}")

            if first == ".subckt":
                words = [token for token in tokens[1:] if token.lower() != "params:"]
                ports, _ = _parse_fields(path, line, words)
                if not ports:
                    raise NetlistError(path, line, ".subckt without a name")
                _check_names(path, line, ports, "subcircuit or port name")
                seen: set[str] = set()
                for port in ports[1:]:
                    if port.lower() in seen:
                        raise NetlistError(path, line, f"port {port} is listed twice")
                    seen.add(port.lower())
                subckt = Subckt(ports[0], ports[1:], path, line)
                cell.subckts.append(subckt)
                stack.append(subckt)
                continue

            if first == ".ends":
                if not stack:
                    raise NetlistError(path, line, ".ends without an open .subckt")
                subckt = stack.pop()
                if len(tokens) > 2:
                    raise NetlistError(path, line, f"cannot read {statement.text!r}")
                if len(tokens) == 2 and tokens[1].lower() != subckt.key:
                    raise NetlistError(path, line,
                                       f".ends {tokens[1]} closes .subckt {subckt.name}")
                subckt.ended = True
                continue

            if first == ".param":
                _parse_fields(path, line, tokens[1:])

            card = Card(first, tokens[1:], path, line)
            if first == ".control":
                in_control = True
            (stack[-1].cards if stack else cell.outside).append(card)
            continue

        element = _parse_element(path, statement, tokens)
        (stack[-1].elements if stack else cell.outside).append(element)

    if in_control:
        raise NetlistError(path, None, ".control block is not closed by .endc")
    return cell


def read_cells(folder: Path | str) -> tuple[list[CellFile], list[Finding]]:
    """Read every *.spice in a folder; files that fail come back as findings."""
    folder = Path(folder)
    if not folder.is_dir():
        raise NetlistError(folder, None, "cell folder not found")
    cells: list[CellFile] = []
    findings: list[Finding] = []
    for path in sorted(folder.glob("*.spice")):
        try:
            cells.append(read_cell_file(path))
        except NetlistError as error:
            findings.append(Finding(error.path, error.line or 0, "parse", error.message))
    return cells, findings


# Per-file checks

def check_files(cells: list[CellFile]) -> list[Finding]:
    findings = []
    for cell in cells:
        path = cell.path
        names = ", ".join(subckt.name for subckt in cell.subckts)
        if len(cell.subckts) != 1:
            findings.append(Finding(path, 0, "file",
                                    f"holds {len(cell.subckts)} .subckt ({names or 'none'}), "
                                    "expected exactly one"))
        for subckt in cell.subckts:
            if subckt.key != path.stem.lower():
                findings.append(Finding(path, subckt.line, "file",
                                        f".subckt {subckt.name} does not match "
                                        f"the file name {path.stem}"))
            if not subckt.ended:
                findings.append(Finding(path, subckt.line, "file",
                                        f".subckt {subckt.name} is not ended by .ends"))
            for card in subckt.cards:
                if card.name != ".param":
                    findings.append(Finding(path, card.line, "card",
                                            f"{card.name} is not allowed in a cell"))
        for item in cell.outside:
            what = item.name if isinstance(item, Card) else f"element {item.name}"
            findings.append(Finding(path, item.line, "file", f"{what} is outside the .subckt"))
    return findings


def build_library(cells: list[CellFile]) -> tuple[dict[str, Subckt], list[Finding]]:
    library: dict[str, Subckt] = {}
    findings = []
    for cell in cells:
        for subckt in cell.subckts:
            if subckt.key in KIT_NODES:
                findings.append(Finding(subckt.path, subckt.line, "duplicate",
                                        f".subckt {subckt.name} shadows a kit device"))
            elif subckt.key in library:
                first = library[subckt.key]
                findings.append(Finding(subckt.path, subckt.line, "duplicate",
                                        f".subckt {subckt.name} is also defined in "
                                        f"{first.path}:{first.line}"))
            else:
                library[subckt.key] = subckt
    return library, findings


def check_elements(library: dict[str, Subckt], unread: set[str] = frozenset()) -> list[Finding]:
    findings = []
    for subckt in library.values():
        for element in subckt.elements:
            findings += _check_element(element, library, unread)
    return findings


def _check_element(element: Element, library: dict[str, Subckt],
                   unread: set[str]) -> list[Finding]:
    def finding(rule: str, message: str) -> Finding:
        return Finding(element.path, element.line, rule, message)

    if element.kind == "c":
        value = element.value or ""
        if element.extra or element.params or not (NUMBER_RE.match(value) or value.startswith("{")):
            return [finding("element", f"{element.name} is not a plain capacitor")]
        if not WIRE_LOAD_RE.search(element.comment):
            return [finding("element",
                            f"capacitor {element.name} is not marked as an estimated wire load")]
        return []

    if element.kind != "x":
        return [finding("element",
                        f"{element.name} is a {element.kind.upper()} element, only kit devices "
                        "and estimated wire loads are allowed in cells")]

    model = element.model.lower()
    child = library.get(model)
    if model in unread:
        return []
    if child is None and model not in KIT_NODES:
        return [finding("unknown-subckt",
                        f"{element.name} names {element.model}, which is neither a cell "
                        "nor an allowed kit device")]

    findings = []
    expected = len(child.ports) if child else KIT_NODES[model]
    if len(element.nodes) != expected:
        findings.append(finding("node-count",
                                f"{element.name} gives {len(element.nodes)} nodes, "
                                f"{element.model} has {expected}"))

    multiplier = [key for key in MULT_PARAMS if key in element.params]
    if multiplier and child is not None:
        findings.append(finding("mult",
                                f"{element.name} sets {multiplier[0]}= on cell {child.name}, "
                                "repeat the instance instead"))
    elif multiplier and model == PNP:
        findings.append(finding("mult",
                                f"{element.name} sets {multiplier[0]}= on the PNP, whose model "
                                "ignores it, repeat the instance instead"))

    if model in MOS_MODELS:
        missing = [key for key in MOS_PARAMS if key not in element.params]
        if missing:
            findings.append(finding("mos-params",
                                    f"{element.name} does not give {', '.join(missing)}"))
    return findings


# Port checks

def _touches(subckt: Subckt) -> dict[str, int]:
    counts: dict[str, int] = {}
    for element in subckt.elements:
        for node in element.nodes:
            counts[node.lower()] = counts.get(node.lower(), 0) + 1
    return counts


def check_ports(library: dict[str, Subckt]) -> list[Finding]:
    findings = []
    for subckt in library.values():
        touches = _touches(subckt)
        ports = {port.lower() for port in subckt.ports}

        for port in subckt.ports:
            if port.lower() not in touches:
                findings.append(Finding(subckt.path, subckt.line, "port-unused",
                                        f"port {port} of {subckt.name} is not used inside it"))

        for element in subckt.elements:
            child = library.get((element.model or "").lower()) if element.kind == "x" else None
            if child is None:
                continue
            for port, node in zip(child.ports, element.nodes):
                net = node.lower()
                if net in ports or net in GLOBAL_GROUND or touches.get(net, 0) > 1:
                    continue
                findings.append(Finding(element.path, element.line, "port-open",
                                        f"{element.name} ties port {port} of {child.name} "
                                        f"to {node}, which nothing else in "
                                        f"{subckt.name} touches"))
    return findings


# Flattening

@dataclass
class FlatDevice:
    name: str
    model: str
    nodes: list[str]
    element: Element


def flatten(library: dict[str, Subckt], top: str) -> tuple[list[FlatDevice], list[Finding]]:
    """Expand the top cell down to leaf elements with hierarchical net names."""
    devices: list[FlatDevice] = []
    findings: list[Finding] = []

    def expand(subckt: Subckt, prefix: str, netmap: dict[str, str], stack: tuple[str, ...]):
        def resolve(node: str) -> str:
            net = node.lower()
            if net in GLOBAL_GROUND:
                return "0"
            return netmap.get(net, prefix + net)

        for element in subckt.elements:
            nodes = [resolve(node) for node in element.nodes]
            model = (element.model or element.kind).lower()
            child = library.get(model) if element.kind == "x" else None
            if child is None:
                devices.append(FlatDevice(prefix + element.name.lower(), model, nodes, element))
                continue
            if child.key in stack:
                findings.append(Finding(element.path, element.line, "recursion",
                                        f"{element.name} instantiates {child.name} inside itself"))
                continue
            if len(nodes) != len(child.ports):
                continue
            childmap = {port.lower(): net for port, net in zip(child.ports, nodes)}
            expand(child, f"{prefix}{element.name.lower()}.", childmap, stack + (child.key,))

    top_cell = library[top.lower()]
    expand(top_cell, "", {port.lower(): port.lower() for port in top_cell.ports}, (top_cell.key,))
    return devices, findings


class _Groups:
    def __init__(self):
        self.parent: dict[str, str] = {}

    def find(self, net: str) -> str:
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first: str, second: str) -> None:
        self.parent[self.find(first)] = self.find(second)


def check_gate_paths(devices: list[FlatDevice], top_ports: list[str]) -> list[Finding]:
    """Every net that reaches a MOS gate needs a DC path off gates and capacitors."""
    groups = _Groups()
    anchored: set[str] = {"0", *(port.lower() for port in top_ports)}
    gates: list[tuple[str, FlatDevice]] = []

    for device in devices:
        nodes = device.nodes
        for net in nodes:
            groups.find(net)
        if device.model in MOS_MODELS and len(nodes) == 4:
            gates.append((nodes[1], device))
            anchored.update((nodes[0], nodes[2], nodes[3]))
        elif device.model == PNP:
            anchored.update(nodes)
        elif device.model == RESISTOR and len(nodes) >= 2:
            groups.join(nodes[0], nodes[1])

    anchored_groups = {groups.find(net) for net in anchored}
    members: dict[str, list[str]] = {}
    for net in groups.parent:
        members.setdefault(groups.find(net), []).append(net)

    findings = []
    reported: set[str] = set()
    for net, device in gates:
        root = groups.find(net)
        if root in anchored_groups or root in reported:
            continue
        reported.add(root)
        others = sorted(set(members[root]) - {net})
        through = f" (joined through resistors to {', '.join(others)})" if others else ""
        findings.append(Finding(device.element.path, device.element.line, "gate-dc",
                                f"net {net} reaches the gate of {device.name} but has no DC "
                                f"path{through}"))
    return findings


# Whole folder

def check_cells(folder: Path | str, top: str = TOP_CELL,
                top_ports: tuple[str, ...] = TOP_PORTS) -> list[Finding]:
    """Run every check on a folder of cell files and return the findings."""
    folder = Path(folder)
    cells, findings = read_cells(folder)
    unread = {finding.path.stem.lower() for finding in findings}
    if not cells and not unread:
        return [Finding(folder, 0, "file", "no *.spice cell files found")]

    findings += check_files(cells)
    library, duplicates = build_library(cells)
    findings += duplicates
    findings += check_elements(library, unread)
    findings += check_ports(library)

    # A partial hierarchy would show its missing children as floating gates.
    if unread:
        findings.append(Finding(folder, 0, "not-run",
                                f"gate checks were not run because {len(unread)} "
                                "file(s) could not be read"))
        return findings

    top_cell = library.get(top.lower())
    if top_cell is None:
        findings.append(Finding(folder, 0, "top-cell",
                                f"top cell {top} not found, gate checks were not run"))
        return findings
    if [port.lower() for port in top_cell.ports] != [port.lower() for port in top_ports]:
        findings.append(Finding(top_cell.path, top_cell.line, "top-cell",
                                f"{top_cell.name} has ports {' '.join(top_cell.ports)}, "
                                f"expected {' '.join(top_ports)}"))

    devices, flat_findings = flatten(library, top)
    findings += flat_findings
    findings += check_gate_paths(devices, top_cell.ports)
    return findings


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hearef.netlist",
                                     description="Check the connectivity of the cell netlists.")
    parser.add_argument("folder", type=Path, help="folder of NAME.spice cell files")
    args = parser.parse_args(argv)

    try:
        findings = check_cells(args.folder)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for finding in findings:
        print(finding)
    print(f"{len(findings)} finding(s) in {args.folder}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
