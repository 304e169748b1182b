import os
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

AGGRESSORS = ("rr", "ra", "cron", "croff", "ca")
VICTIMS = ("vin", "vsf", "vdiff")
NETS = AGGRESSORS + VICTIMS

# sums are kept as decimals, so that a pair of exactly 0.2 fF is not pushed over the limit by rounding
LIMIT_FF = Decimal("0.2")   # review D28

# float() also takes nan, inf and underscores, so every field is matched first
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
VALUE = re.compile(rf"({NUMBER})(meg|[tgkmunpfa])?(f)?", re.IGNORECASE)
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
NODE = re.compile(r"[^\s=(){}]+")
PARAMETER = re.compile(r"([A-Za-z_]\w*)=(\S+)")

# signoff writes a net's pieces as NET__PIECE, Magic's own resistance extraction as NET.PIECE
PIECE = re.compile(r"__|\.")

ELEMENT_NODES = {"c": 2, "r": 2, "d": 2, "m": 4}
IGNORED_CONTROLS = (".option", ".options")


class CouplingError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list[str]
    model: str = ""
    value: Decimal | None = None   # farads, for a capacitor
    where: str = ""


@dataclass
class Scope:
    name: str
    ports: list[str]
    where: str
    elements: list[Element] = field(default_factory=list)


@dataclass
class Netlist:
    path: Path
    top: Scope
    subcircuits: dict[str, Scope]
    globals: set[str]


@dataclass
class Capacitor:
    first: str
    second: str
    value: Decimal
    where: str


# VALUES

def spice_value(text: str, where: str) -> Decimal:
    """A SPICE number with an optional scale and an optional F unit after it (1f, 1fF, 0.2e-15, 3MEG)."""
    match = VALUE.fullmatch(text)
    if not match:
        raise CouplingError(f"{where}: {text!r} is not a number")
    number, scale, _ = match.groups()
    exponent = SCALES[scale.lower()] if scale else 0
    return Decimal(number).scaleb(exponent)


# NETLIST FILE

def logical_lines(text: str, path: Path) -> list[tuple[str, str]]:
    """Lines with their continuations joined and comments removed, each with where it began."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        where = f"{path} line {number}"
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CouplingError(f"{where}: a continuation with no line before it")
            start, joined = lines[-1]
            lines[-1] = (start, f"{joined} {line[1:].strip()}")
            continue
        lines.append((where, line))
    return lines


def element(fields: list[str], where: str) -> Element:
    name = fields[0]
    kind = name[0].lower()
    if kind == "c":
        if len(fields) != 4:
            raise CouplingError(f"{where}: capacitor {name} has {len(fields) - 1} fields, expected two nodes "
                                f"and a value")
        return Element(name, nodes(fields[1:3], where), value=spice_value(fields[3], where), where=where)
    if kind == "r":
        if len(fields) != 4:
            raise CouplingError(f"{where}: resistor {name} has {len(fields) - 1} fields, expected two nodes "
                                f"and a value")
        spice_value(fields[3], where)
        return Element(name, nodes(fields[1:3], where), where=where)

    positional = [field for field in fields[1:] if "=" not in field]
    parameters = fields[1 + len(positional):]
    if positional != fields[1:1 + len(positional)]:
        raise CouplingError(f"{where}: {name} has a positional field after its parameters")
    for parameter in parameters:
        match = PARAMETER.fullmatch(parameter)
        if not match:
            raise CouplingError(f"{where}: {parameter!r} is not a parameter")
        spice_value(match.group(2), where)

    if kind == "x":
        if len(positional) < 2:
            raise CouplingError(f"{where}: instance {name} has no node or no subcircuit")
        return Element(name, nodes(positional[:-1], where), positional[-1].lower(), where=where)
    if kind in ELEMENT_NODES:
        count = ELEMENT_NODES[kind]
        if len(positional) != count + 1:
            raise CouplingError(f"{where}: {name} has {len(positional)} fields before its parameters, "
                                f"expected {count} nodes and a model")
        return Element(name, nodes(positional[:-1], where), positional[-1].lower(), where=where)
    raise CouplingError(f"{where}: element {name} is not a C, R, D, M or X line")


def nodes(fields: list[str], where: str) -> list[str]:
    for text in fields:
        if not NODE.fullmatch(text):
            raise CouplingError(f"{where}: {text!r} is not a net name")
    return [text.lower() for text in fields]


def read_netlist(path: str | Path) -> Netlist:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CouplingError(f"{path}: cannot read the file ({error.strerror})") from None
    if not text.strip():
        raise CouplingError(f"{path}: the file is empty")

    top = Scope("", [], f"{path}")
    subcircuits = {}
    globals_ = {"0"}
    scope = top
    for where, line in logical_lines(text, path):
        line = re.sub(r"\s*=\s*", "=", line)
        fields = line.split()
        keyword = fields[0].lower()

        if keyword == ".subckt":
            if scope is not top:
                raise CouplingError(f"{where}: .subckt inside {scope.name} (nested definitions are not read)")
            if len(fields) < 2:
                raise CouplingError(f"{where}: .subckt without a name")
            name = fields[1].lower()
            if name in subcircuits:
                raise CouplingError(f"{where}: subcircuit {name} is defined twice")
            ports = [port for port in fields[2:] if "=" not in port]
            scope = Scope(name, nodes(ports, where), where)
            subcircuits[name] = scope
        elif keyword == ".ends":
            if scope is top:
                raise CouplingError(f"{where}: .ends outside a subcircuit")
            if len(fields) > 2 or (len(fields) == 2 and fields[1].lower() != scope.name):
                raise CouplingError(f"{where}: {line!r} does not close {scope.name}")
            scope = top
        elif keyword == ".end":
            break
        elif keyword == ".global":
            globals_.update(nodes(fields[1:], where))
        elif keyword in IGNORED_CONTROLS:
            continue
        elif keyword.startswith("."):
            raise CouplingError(f"{where}: {fields[0]} is not read by the coupling check")
        else:
            found = element(fields, where)
            if any(other.name.lower() == found.name.lower() for other in scope.elements):
                raise CouplingError(f"{where}: element {found.name} appears twice in "
                                    f"{scope.name or 'the top level'}")
            scope.elements.append(found)

    if scope is not top:
        raise CouplingError(f"{path}: subcircuit {scope.name} has no .ends")
    return Netlist(path, top, subcircuits, globals_)


# FLATTENING

def choose_cell(netlist: Netlist, cell: str | None) -> Scope:
    if cell is not None:
        if cell.lower() not in netlist.subcircuits:
            raise CouplingError(f"{netlist.path}: no subcircuit {cell}")
        return netlist.subcircuits[cell.lower()]
    if netlist.top.elements or not netlist.subcircuits:
        return netlist.top
    called = {element.model for scope in netlist.subcircuits.values() for element in scope.elements
              if element.name[0].lower() == "x"}
    roots = [scope for name, scope in netlist.subcircuits.items() if name not in called]
    if len(roots) != 1:
        names = ", ".join(scope.name for scope in roots) or "none"
        raise CouplingError(f"{netlist.path}: {len(roots)} top subcircuits ({names}), name the cell")
    return roots[0]


def flatten(netlist: Netlist, scope: Scope, mapping: dict[str, str], prefix: str, stack: tuple[str, ...],
            capacitors: list[Capacitor], nets: set[str]) -> None:
    def outer(node: str) -> str:
        if node in mapping:
            return mapping[node]
        if node in netlist.globals:
            return node
        return f"{prefix}{node}"

    nets.update(outer(port) for port in scope.ports)
    for part in scope.elements:
        connected = [outer(node) for node in part.nodes]
        nets.update(connected)
        if part.value is not None:
            capacitors.append(Capacitor(connected[0], connected[1], part.value, part.where))
        elif part.name[0].lower() == "x" and part.model in netlist.subcircuits:
            inner = netlist.subcircuits[part.model]
            if inner.name in stack:
                raise CouplingError(f"{part.where}: {part.name} calls {inner.name} inside itself")
            if len(part.nodes) != len(inner.ports):
                raise CouplingError(f"{part.where}: {part.name} has {len(part.nodes)} nodes, {inner.name} "
                                    f"has {len(inner.ports)} ports")
            flatten(netlist, inner, dict(zip(inner.ports, connected)), f"{prefix}{part.name.lower()}/",
                    stack + (inner.name,), capacitors, nets)


def base_net(node: str) -> str:
    """The net that a piece belongs to: vin__label3xn1 and vin.n1 are both vin."""
    return PIECE.split(node, maxsplit=1)[0]


# COUPLING FIGURES

@dataclass
class Coupling:
    pairs: dict[tuple[str, str], Decimal]   # fF
    absent: list[str]

    @property
    def largest(self) -> Decimal:
        return max(self.pairs.values(), default=Decimal(0))

    @property
    def over_limit(self) -> int:
        return sum(1 for value in self.pairs.values() if value > LIMIT_FF)

    def figures(self) -> dict[str, Decimal | int]:
        figures = {f"coupling_{aggressor}_{victim}_ff": value for (aggressor, victim), value in self.pairs.items()}
        figures["coupling_max_ff"] = self.largest
        figures["coupling_over_limit"] = self.over_limit
        return figures


def expected_nets(text: str) -> tuple[str, ...]:
    """A comma-separated list of the handshake and victim nets that the cell must hold, or all."""
    if text.strip().lower() == "all":
        return NETS
    names = tuple(name.strip().lower() for name in text.split(",") if name.strip())
    if not names:
        raise CouplingError("no expected net given")
    unknown = [name for name in names if name not in NETS]
    if unknown:
        raise CouplingError(f"{', '.join(unknown)} not among the nets of the check ({', '.join(NETS)})")
    return names


def cell_capacitors(path: str | Path, cell: str | None, expected, error=CouplingError,
                    wording: str = "expected") -> tuple[Scope, list[Capacitor], set[str]]:
    """The cell's capacitors, flattened, and the nets present in it. A cell with no capacitor, or without one of
    the expected nets, raises error."""
    netlist = read_netlist(path)
    scope = choose_cell(netlist, cell)
    label = scope.name or "the top level"

    capacitors, nodes_found = [], set()
    flatten(netlist, scope, {port: port for port in scope.ports}, "", (scope.name,), capacitors, nodes_found)
    if not capacitors:
        raise error(f"{netlist.path}: {label} holds no capacitor")

    present = {base_net(node) for node in nodes_found}
    missing = [name for name in expected if name not in present]
    if missing:
        raise error(f"{netlist.path}: {', '.join(missing)} {wording} but absent from {label}")
    return scope, capacitors, present


def coupling(path: str | Path, expected: tuple[str, ...], cell: str | None = None) -> Coupling:
    scope, capacitors, present = cell_capacitors(path, cell, expected)
    label = scope.name or "the top level"

    pairs = {(aggressor, victim): Decimal(0) for aggressor in AGGRESSORS for victim in VICTIMS
             if aggressor in present and victim in present}
    for capacitor in capacitors:
        first, second = base_net(capacitor.first), base_net(capacitor.second)
        key = (first, second) if (first, second) in pairs else (second, first)
        if key not in pairs:
            continue
        # a negative coupling would hide the rest of the pair's sum
        if capacitor.value < 0:
            raise CouplingError(f"{capacitor.where}: negative capacitance between {first} and {second}")
        pairs[key] += capacitor.value.scaleb(15)

    if not pairs:
        raise CouplingError(f"{path}: {label} holds no handshake net and victim net together")
    absent = [name for name in NETS if name not in present]
    return Coupling(pairs, absent)


# COMMAND LINE

USAGE = "usage: coupling.py --expect all|NET,NET,... [--cell NAME] [NETLIST]"


def command_line(arguments: list[str], keys: tuple[str, ...], required: str, error) -> tuple[dict[str, str], Path]:
    """Each option of keys at most once with its value, required among them, and the netlist: the one other
    argument, or else $SIGNOFF_NETLIST. Anything else raises error with the usage."""
    options = {}
    rest = []
    remaining = list(arguments)
    while remaining:
        argument = remaining.pop(0)
        if argument in keys:
            if not remaining or argument in options:
                raise error
            options[argument] = remaining.pop(0)
        else:
            rest.append(argument)
    if required not in options or len(rest) > 1 or any(argument.startswith("-") for argument in rest):
        raise error

    if rest:
        return options, Path(rest[0])
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise type(error)("no netlist given and SIGNOFF_NETLIST is not set")
    return options, Path(netlist)


def arguments_of(arguments: list[str]) -> tuple[tuple[str, ...], str | None, Path]:
    options, path = command_line(arguments, ("--expect", "--cell"), "--expect", CouplingError(USAGE))
    return expected_nets(options["--expect"]), options.get("--cell"), path


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        expected, cell, path = arguments_of(arguments)
        found = coupling(path, expected, cell)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    for name, value in found.figures().items():
        text = format(value.normalize(), "f") if isinstance(value, Decimal) else str(value)
        print(f"{name} = {text}")
    if found.absent:
        print(f"absent nets, not expected in this cell: {', '.join(found.absent)}")
    return 0
