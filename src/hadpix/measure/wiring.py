import sys
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal
from pathlib import Path

from ..pixel.sizing.wiring import COUPLINGS, PAIR_NETS, TABLE, Table, WiringTableError, read
from .coupling import CouplingError, base_net, cell_capacitors, command_line

# the ratio is printed rounded up, so that one a little over 1 never reads as 1
RATIO_STEP = Decimal("0.0001")

LABELS = {"vin_vdiff": "VIN to VDIFF outside C2", "vin_vsf": "VIN to VSF outside C1"}


class WiringError(Exception):
    pass


@dataclass(frozen=True)
class Item:
    name: str           # a net, or a pair of COUPLINGS
    value: Decimal      # fF, extracted
    budget: Decimal     # fF

    @property
    def figure(self) -> str:
        return f"coupling_{self.name}_ff" if self.name in COUPLINGS else f"wiring_{self.name}_ff"

    @property
    def ratio(self) -> Decimal:
        return self.value / self.budget

    @property
    def label(self) -> str:
        return LABELS.get(self.name, self.name)


@dataclass
class Wiring:
    part: str
    items: list[Item]

    @property
    def ratio(self) -> Decimal:
        return max(item.ratio for item in self.items)

    @property
    def over(self) -> list[Item]:
        """Items over their budgets, worst first; one exactly at its budget is within it."""
        found = [item for item in self.items if item.value > item.budget]
        return sorted(found, key=lambda item: (-item.ratio, item.name))

    def figures(self) -> dict[str, Decimal]:
        figures = {item.figure: item.value for item in self.items}
        figures["wiring_ratio"] = self.ratio.quantize(RATIO_STEP, rounding=ROUND_CEILING)
        return figures


# MEASUREMENT

def wiring(path: str | Path, part: str, table: Table) -> Wiring:
    part = part.lower()
    if part not in table.wiring:
        raise WiringError(f"{table.path}: no budget for a part named {part}")
    budgets = table.wiring[part]
    pairs = {pair: parts[part] for pair, parts in table.coupling.items() if part in parts}

    _, capacitors, _ = cell_capacitors(path, part, tuple(budgets), WiringError, "budgeted")

    values = {net: Decimal(0) for net in budgets}
    coupled = {pair: Decimal(0) for pair in pairs}
    for capacitor in capacitors:
        first, second = base_net(capacitor.first), base_net(capacitor.second)
        if capacitor.value < 0:
            raise WiringError(f"{capacitor.where}: negative capacitance between {first} and {second}")
        # a capacitor between two pieces of one net holds no charge from the net
        if first == second:
            continue
        femtofarads = capacitor.value.scaleb(15)
        for net in (first, second):
            if net in values:
                values[net] += femtofarads
        for pair in coupled:
            if {first, second} == set(PAIR_NETS[pair]):
                coupled[pair] += femtofarads

    # every drawn net carries some wiring, so a net that reads none was lost by the extraction, not drawn short
    bare = [net for net, value in values.items() if value == 0]
    if bare:
        raise WiringError(f"{path}: {', '.join(bare)} budgeted but without any extracted capacitor in {part}")

    items = [Item(net, values[net], budget) for net, budget in budgets.items()]
    items += [Item(pair, coupled[pair], budget) for pair, budget in pairs.items()]
    return Wiring(part, items)


# COMMAND LINE

USAGE = "usage: wiring.py --cell NAME [--table WIRING_TOML] [NETLIST]"


def arguments_of(arguments: list[str]) -> tuple[str, Path, Path]:
    options, path = command_line(arguments, ("--cell", "--table"), "--cell", WiringError(USAGE))
    return options["--cell"], Path(options.get("--table", TABLE)), path


def number(value: Decimal) -> str:
    return format(value.normalize(), "f")


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        part, table_path, path = arguments_of(arguments)
        found = wiring(path, part, read(table_path))
    except (WiringError, WiringTableError, CouplingError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    for name, value in found.figures().items():
        print(f"{name} = {number(value)}")
    if found.over:
        print(f"over budget in {found.part}, worst first:")
        for item in found.over:
            ratio = item.ratio.quantize(RATIO_STEP, rounding=ROUND_CEILING)
            print(f"  {item.label}: {number(item.value)} fF against a budget of {number(item.budget)} fF "
                  f"(ratio {number(ratio)})")
    else:
        print(f"every budgeted net of {found.part} within its budget")
    return 0
