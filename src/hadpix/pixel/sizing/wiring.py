"""Wiring capacitance budgets of the pixel's high-impedance nets, read from wiring.toml beside this file."""

import datetime
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

TABLE = Path(__file__).with_name("wiring.toml")

# nets in lower case, as the extraction check reads them
PART_NETS = {
    "amplifier": ("vin", "vdiff", "on_out", "off_out", "off_x"),
    "capacitors": ("vin", "vsf", "vdiff"),
    "logic": ("vin", "vdiff"),
    "front": ("vp", "vsf"),
}

# coupling budgets, each pair with the parts that carry it
COUPLINGS = {
    "vin_vdiff": ("amplifier", "capacitors", "logic"),   # outside C2
    "vin_vsf": ("capacitors",),                         # outside C1
}
PAIR_NETS = {"vin_vdiff": ("vin", "vdiff"), "vin_vsf": ("vin", "vsf")}

ROUTED_NETS = ("vin", "vdiff", "on_out", "off_out", "vsf")
EXTRACTION_KEYS = {"command": str, "tree": str, "date": datetime.date}
FINGER = "finger_um"


class WiringTableError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    path: Path
    extraction: dict
    finger_um: tuple[float, float]                  # W, L of Mdp, MONp and MOFFp as extracted
    wiring: dict[str, dict[str, Decimal]]           # part, net, fF
    coupling: dict[str, dict[str, Decimal]]         # pair, part, fF
    routing: dict[str, Decimal]                     # net or pair, fF


# READING

def read(path: str | Path = TABLE) -> Table:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringTableError(f"{path}: cannot read the table ({error.strerror})") from None
    try:
        # decimals, so that a value exactly at its budget compares equal
        data = tomllib.loads(text, parse_float=Decimal)
    except tomllib.TOMLDecodeError as error:
        raise WiringTableError(f"{path}: not a TOML table ({error})") from None

    keys(data, {"extraction", "wiring", "coupling", "routing"}, f"{path}")
    extraction = section(data, "extraction", path)
    keys(extraction, {*EXTRACTION_KEYS, FINGER}, f"{path} [extraction]")
    for key, kind in EXTRACTION_KEYS.items():
        value = extraction[key]
        if not isinstance(value, kind) or (isinstance(value, str) and not value.strip()):
            raise WiringTableError(f"{path} [extraction]: {key} must be a {'date' if kind is not str else 'text'}")
    finger = finger_of(extraction[FINGER], f"{path} [extraction] {FINGER}")

    wiring = nested(data, "wiring", PART_NETS, path)
    coupling = nested(data, "coupling", COUPLINGS, path)

    # routing may be zero, since it is no check's denominator
    allowances = section(data, "routing", path)
    keys(allowances, {*ROUTED_NETS, *COUPLINGS}, f"{path} [routing]")
    routing = {name: femtofarads(allowances[name], f"{path} [routing] {name}", zero=True)
               for name in (*ROUTED_NETS, *COUPLINGS)}

    texts = {key: extraction[key] for key in EXTRACTION_KEYS}
    return Table(path, texts, finger, wiring, coupling, routing)


def nested(data: dict, key: str, layout: dict[str, tuple[str, ...]], path: Path) -> dict[str, dict[str, Decimal]]:
    """A table of tables, each with exactly the keys that layout gives it, every value a budget in fF."""
    outer = section(data, key, path)
    keys(outer, set(layout), f"{path} [{key}]")
    found = {}
    for name, inner_keys in layout.items():
        inner = section(outer, name, path, f"{key}.{name}")
        keys(inner, set(inner_keys), f"{path} [{key}.{name}]")
        found[name] = {each: femtofarads(inner[each], f"{path} [{key}.{name}] {each}") for each in inner_keys}
    return found


def section(data: dict, key: str, path: Path, label: str | None = None) -> dict:
    value = data[key]
    if not isinstance(value, dict):
        raise WiringTableError(f"{path}: {label or key} must be a table")
    return value


def keys(data: dict, expected: set[str], where: str) -> None:
    missing = sorted(expected - set(data))
    unknown = sorted(set(data) - expected)
    if missing:
        raise WiringTableError(f"{where}: {', '.join(missing)} missing")
    if unknown:
        raise WiringTableError(f"{where}: {', '.join(unknown)} not expected here")


def femtofarads(value, where: str, zero: bool = False) -> Decimal:
    if isinstance(value, bool) or not isinstance(value, (int, Decimal)):
        raise WiringTableError(f"{where}: {value!r} is not a number of fF")
    value = Decimal(value)
    if not value.is_finite() or value < 0 or (value == 0 and not zero):
        raise WiringTableError(f"{where}: {value} fF is not a budget")
    return value


def finger_of(value, where: str) -> tuple[float, float]:
    if not isinstance(value, list) or len(value) != 2:
        shown = f"[{', '.join(map(str, value))}]" if isinstance(value, list) else repr(value)
        raise WiringTableError(f"{where}: {shown} is not [W, L] in um")
    for length in value:
        if isinstance(length, bool) or not isinstance(length, (int, Decimal)):
            raise WiringTableError(f"{where}: {length!r} is not a number of um")
        if not Decimal(length).is_finite() or length <= 0:
            raise WiringTableError(f"{where}: {length} um is not a finger size")
    width, length = value
    return float(width), float(length)


# FOR THE SIZING

def farads(value: Decimal) -> float:
    return float(value.scaleb(-15))


def budgets(path: str | Path = TABLE) -> dict[str, dict[str, float]]:
    """Each part's budget per net, and per pair that COUPLINGS gives the part, in farads."""
    table = read(path)
    found = {part: {net: farads(value) for net, value in nets.items()} for part, nets in table.wiring.items()}
    for pair, parts in table.coupling.items():
        for part, value in parts.items():
            found[part][pair] = farads(value)
    return found


def routing(path: str | Path = TABLE) -> dict[str, float]:
    """The pixel's routing allowance between parts per net and per pair, in farads."""
    return {name: farads(value) for name, value in read(path).routing.items()}


def totals(path: str | Path = TABLE) -> dict[str, float]:
    """Per net and per pair, the parts' budgets and the routing allowance summed, in farads."""
    table = read(path)
    summed = dict(table.routing)
    for nets in table.wiring.values():
        for net, value in nets.items():
            summed[net] = summed.get(net, Decimal(0)) + value
    for pair, parts in table.coupling.items():
        summed[pair] += sum(parts.values())
    return {name: farads(value) for name, value in summed.items()}
