import os
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

from hadpix.measure.coupling import CouplingError
from hadpix.measure.wiring import WiringError, main, wiring
from hadpix.pixel.sizing.wiring import (COUPLINGS, PAIR_NETS, PART_NETS, ROUTED_NETS, WiringTableError, budgets, read,
                                        routing, totals)

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def table(cases):
    return read(cases / "wiring_budgets.toml")


def with_line(cases: Path, folder: Path, line: str, name: str = "cell.spice", cell: str = "amplifier") -> Path:
    """The hand-written part with one more line before its .ends."""
    text = (cases / f"wiring_{cell}.spice").read_text().replace(f".ends {cell}", f"{line}\n.ends {cell}")
    path = folder / name
    path.write_text(text)
    return path


def written(folder: Path, text: str, name: str = "cell.spice") -> Path:
    path = folder / name
    path.write_text(text)
    return path


def figures_of(output: str) -> dict[str, str]:
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


# HAND SUMS

def test_amplifier_against_hand_sums(cases, table):
    found = wiring(cases / "wiring_amplifier.spice", "amplifier", table)
    figures = found.figures()
    # VIN: Cw0 2.1 + Cw1 0.9 + Cw2 0.3 + Cw3 0.15, the MIM instance X10 left out
    assert figures["wiring_vin_ff"] == Decimal("3.45")
    assert figures["wiring_vdiff_ff"] == Decimal("4.05")
    assert figures["wiring_on_out_ff"] == Decimal("1.5")
    assert figures["wiring_off_out_ff"] == Decimal("1.25")
    assert figures["wiring_off_x_ff"] == Decimal("1.5")
    assert figures["coupling_vin_vdiff_ff"] == Decimal("0.45")
    assert "coupling_vin_vsf_ff" not in figures
    assert figures["wiring_ratio"] == Decimal("0.9")   # the coupling, 0.45 over 0.5
    assert found.over == []


def test_capacitors_against_hand_sums(cases, table):
    found = wiring(cases / "wiring_capacitors.spice", "capacitors", table)
    assert found.figures() == {
        "wiring_vin_ff": Decimal("22.9"),
        "wiring_vsf_ff": Decimal("24"),
        "wiring_vdiff_ff": Decimal("1.5"),
        "coupling_vin_vdiff_ff": Decimal("0.9"),
        "coupling_vin_vsf_ff": Decimal("19"),
        "wiring_ratio": Decimal("0.95"),     # VIN to VSF, 19 over 20
    }
    assert found.over == []


def test_pieces_sum_into_their_net(tmp_path, cases, table):
    base = wiring(cases / "wiring_amplifier.spice", "amplifier", table)
    path = with_line(cases, tmp_path, "Cw99 VDIFF__label7xn2 VSS 0.2f\nCw98 ON_OUT.t1 VSS 0.1f")
    found = {item.name: item.value for item in wiring(path, "amplifier", table).items}
    before = {item.name: item.value for item in base.items}
    assert found["vdiff"] == before["vdiff"] + Decimal("0.2")
    assert found["on_out"] == before["on_out"] + Decimal("0.1")
    assert found["vin"] == before["vin"]


def test_device_instances_are_not_wiring(tmp_path, cases, table):
    path = with_line(cases, tmp_path, "X99 VIN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
                                      "X98 VIN VIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5")
    assert wiring(path, "amplifier", table).figures()["wiring_vin_ff"] == Decimal("3.45")


def test_subcircuit_capacitors_reach_the_cell_nets(tmp_path, table):
    text = "\n".join([
        ".subckt track A B",
        "C1 A B 0.4f",
        ".ends track",
        ".subckt logic VIN VDIFF VSS",
        "X1 VIN VSS track",
        "X2 VDIFF VIN track",
        ".ends logic",
        "",
    ])
    found = wiring(written(tmp_path, text), "logic", table).figures()
    assert found["wiring_vin_ff"] == Decimal("0.8")
    assert found["wiring_vdiff_ff"] == Decimal("0.4")
    assert found["coupling_vin_vdiff_ff"] == Decimal("0.4")


def test_front_has_no_coupling_figure(tmp_path, table):
    text = ".subckt front VDD VSS VP VSF\nC1 VP VSS 3f\nC2 VSF VP 1.5f\n.ends front\n"
    figures = wiring(written(tmp_path, text), "front", table).figures()
    assert figures == {"wiring_vp_ff": Decimal("4.5"), "wiring_vsf_ff": Decimal("1.5"),
                       "wiring_ratio": Decimal("0.3")}


# AGAINST THE BUDGET

@pytest.mark.parametrize("extra, over, ratio", [
    ("249a", False, "0.9994"),
    ("250a", False, "1"),
    ("251a", True, "1.0007"),
])
def test_off_out_under_at_and_over_its_budget(tmp_path, cases, table, capsys, extra, over, ratio):
    # OFF_OUT holds 1.25 fF against 1.5 fF, so 0.25 fF more puts it exactly at its budget
    path = with_line(cases, tmp_path, f"Cw99 OFF_OUT VSS {extra}")
    found = wiring(path, "amplifier", table)
    assert [item.name for item in found.over] == (["off_out"] if over else [])

    assert main(["--cell", "amplifier", "--table", str(cases / "wiring_budgets.toml"), str(path)]) == 0
    output = capsys.readouterr().out
    assert figures_of(output)["wiring_ratio"] == ratio
    assert ("over budget in amplifier" in output) == over


def test_ratio_just_over_one_never_prints_as_one(tmp_path, cases, table):
    path = with_line(cases, tmp_path, "Cw99 OFF_OUT VSS 0.250000001f")
    assert wiring(path, "amplifier", table).figures()["wiring_ratio"] == Decimal("1.0001")


@pytest.mark.parametrize("name", ["wiring_two_over.spice", "wiring_two_over_reversed.spice"])
@pytest.mark.parametrize("on_out_budget, worst_first", [
    ("2", ["off_x", "on_out"]),      # off_x 1.3, ON_OUT 1.1
    ("1.6", ["on_out", "off_x"]),    # ON_OUT 1.375, off_x 1.3
])
def test_two_nets_over_worst_first(tmp_path, cases, capsys, name, on_out_budget, worst_first):
    text = (cases / "wiring_budgets.toml").read_text().replace("on_out = 2\n", f"on_out = {on_out_budget}\n", 1)
    table_path = written(tmp_path, text, "budgets.toml")
    found = wiring(cases / name, "amplifier", read(table_path))
    assert [item.name for item in found.over] == worst_first

    assert main(["--cell", "amplifier", "--table", str(table_path), str(cases / name)]) == 0
    lines = capsys.readouterr().out.splitlines()
    start = lines.index("over budget in amplifier, worst first:")
    assert [line.split(":")[0].strip() for line in lines[start + 1:]] == worst_first


def test_coupling_over_its_budget_is_reported(tmp_path, cases, table):
    path = with_line(cases, tmp_path, "Cw99 VDIFF VIN 0.1f")
    found = wiring(path, "amplifier", table)
    assert [item.name for item in found.over] == ["vin_vdiff"]
    assert found.figures()["wiring_ratio"] == Decimal("1.1")
    assert found.over[0].label == "VIN to VDIFF outside C2"


@pytest.mark.parametrize("extra, over, ratio", [
    ("0.99f", False, "0.9995"),
    ("1f", False, "1"),
    ("1.001f", True, "1.0001"),
])
def test_vin_vsf_under_at_and_over_its_budget(tmp_path, cases, table, capsys, extra, over, ratio):
    # VIN to VSF holds 19 fF against 20 fF, while VIN and VSF themselves stay well within theirs
    path = with_line(cases, tmp_path, f"Cw99 VSF.n1 VIN {extra}", cell="capacitors")
    found = wiring(path, "capacitors", table)
    assert [item.name for item in found.over] == (["vin_vsf"] if over else [])

    assert main(["--cell", "capacitors", "--table", str(cases / "wiring_budgets.toml"), str(path)]) == 0
    output = capsys.readouterr().out
    assert figures_of(output)["wiring_ratio"] == ratio
    assert ("over budget in capacitors" in output) == over
    if over:
        assert "  VIN to VSF outside C1: 20.001 fF against a budget of 20 fF (ratio 1.0001)" in output.splitlines()


@pytest.mark.parametrize("vin_vdiff, worst_first, ratio", [
    ("0.45f", ["vin_vdiff", "vin_vsf"], "1.125"),     # VIN to VDIFF 1.35 over 1.2, VIN to VSF 21 over 20
    ("0.33f", ["vin_vsf", "vin_vdiff"], "1.05"),      # VIN to VDIFF 1.23 over 1.2
])
def test_both_couplings_over_worst_first(tmp_path, cases, table, vin_vdiff, worst_first, ratio):
    path = with_line(cases, tmp_path, f"Cw99 VIN VSF 2f\nCw98 VIN VDIFF {vin_vdiff}", cell="capacitors")
    found = wiring(path, "capacitors", table)
    assert [item.name for item in found.over] == worst_first
    assert found.figures()["wiring_ratio"] == Decimal(ratio)


# INPUTS THAT MUST FAIL

def test_budgeted_net_absent_fails(tmp_path, cases, table):
    text = (cases / "wiring_two_over.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if "off_x" not in line) + "\n"
    with pytest.raises(WiringError, match="off_x budgeted but absent from amplifier"):
        wiring(written(tmp_path, text), "amplifier", table)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n \n", "empty"),
    (".subckt amplifier VIN VDIFF\nC1 VIN VDIFF 0.1f\nthis is not spice\n.ends amplifier\n", "not a C, R, D, M or X"),
    (".subckt amplifier VIN VDIFF\nC1 VIN VDIFF\n.ends amplifier\n", "expected two nodes and a value"),
    (".subckt amplifier VIN VDIFF\nC1 VIN VDIFF 0.1q\n.ends amplifier\n", "not a number"),
    (".subckt amplifier VIN VDIFF\nC1 VIN VDIFF 0.1f\n", "has no .ends"),
    (".subckt other VIN VDIFF\nC1 VIN VDIFF 0.1f\n.ends other\n", "no subcircuit amplifier"),
])
def test_garbled_netlist_fails(tmp_path, table, text, message):
    with pytest.raises(CouplingError, match=message):
        wiring(written(tmp_path, text), "amplifier", table)


def test_budgeted_net_without_capacitance_fails(tmp_path, table):
    # VSF is present through a device only, as a netlist without parasitics would leave it
    text = (".subckt front VDD VSS VP VSF\nC1 VP VSS 3f\n"
            "X0 VDD VP VSF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends front\n")
    with pytest.raises(WiringError, match="vsf budgeted but without any extracted capacitor in front"):
        wiring(written(tmp_path, text), "front", table)


def test_negative_capacitor_fails(tmp_path, cases, table):
    with pytest.raises(WiringError, match="negative capacitance between vdiff and vss"):
        wiring(with_line(cases, tmp_path, "Cw99 VDIFF VSS -0.1f"), "amplifier", table)


def test_cell_without_capacitors_fails(tmp_path, table):
    text = ".subckt logic VIN VDIFF VSS\nX0 VIN VDIFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends logic\n"
    with pytest.raises(WiringError, match="holds no capacitor"):
        wiring(written(tmp_path, text), "logic", table)


def test_part_without_budget_fails(cases, table):
    with pytest.raises(WiringError, match="no budget for a part named photodiode"):
        wiring(cases / "wiring_amplifier.spice", "photodiode", table)


@pytest.mark.parametrize("netlist", ["missing", "empty", "garbled"])
def test_command_fails_without_figures(tmp_path, cases, capsys, netlist):
    paths = {"missing": tmp_path / "missing.spice",
             "empty": written(tmp_path, "", "empty.spice"),
             "garbled": with_line(cases, tmp_path, "Cw99 VIN VSS", "garbled.spice")}
    arguments = ["--cell", "amplifier", "--table", str(cases / "wiring_budgets.toml"), str(paths[netlist])]
    assert main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("wiring: ")


@pytest.mark.parametrize("arguments", [
    [],
    ["--cell"],
    ["--cell", "amplifier", "--cell", "logic", "{netlist}"],
    ["--cell", "amplifier", "--table", "{netlist}", "{netlist}", "{netlist}"],
    ["--cell", "amplifier", "--verbose", "{netlist}"],
])
def test_command_usage(cases, capsys, arguments):
    netlist = str(cases / "wiring_amplifier.spice")
    assert main([argument.format(netlist=netlist) for argument in arguments]) == 1
    assert capsys.readouterr().out == ""


def test_command_without_netlist_or_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["--cell", "amplifier"]) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


# THE TABLE

def table_text(cases: Path) -> str:
    return (cases / "wiring_budgets.toml").read_text()


GARBLED_TABLES = {
    "not toml": (lambda text: text + "\nvin = = 3\n", "not a TOML table"),
    "net missing": (lambda text: text.replace("off_x = 2\n", ""), r"\[wiring.amplifier\]: off_x missing"),
    "unknown net": (lambda text: text.replace("off_x = 2\n", "off_x = 2\nvp = 1\n"), "vp not expected here"),
    "part missing": (lambda text: text.replace("[wiring.logic]\nvin = 2\nvdiff = 2.5\n", ""),
                     r"\[wiring\]: logic missing"),
    "text value": (lambda text: text.replace("vdiff = 5\n", 'vdiff = "5"\n'), "not a number of fF"),
    "boolean value": (lambda text: text.replace("vdiff = 5\n", "vdiff = true\n"), "not a number of fF"),
    "zero budget": (lambda text: text.replace("vdiff = 5\n", "vdiff = 0\n"), "is not a budget"),
    "negative budget": (lambda text: text.replace("vdiff = 5\n", "vdiff = -5\n"), "is not a budget"),
    "nan budget": (lambda text: text.replace("vdiff = 5\n", "vdiff = nan\n"), "is not a budget"),
    "infinite budget": (lambda text: text.replace("vdiff = 5\n", "vdiff = inf\n"), "is not a budget"),
    "coupling missing": (lambda text: text.replace("logic = 0.2\n", ""), r"\[coupling.vin_vdiff\]: logic missing"),
    "vin_vsf without capacitors": (lambda text: text.replace("capacitors = 20\n", ""),
                                   r"\[coupling.vin_vsf\]: capacitors missing"),
    "vin_vsf on the amplifier": (lambda text: text.replace("capacitors = 20\n", "capacitors = 20\namplifier = 1\n"),
                                 r"\[coupling.vin_vsf\]: amplifier not expected here"),
    "pair missing": (lambda text: text.replace("[coupling.vin_vsf]\ncapacitors = 20\n", ""),
                     r"\[coupling\]: vin_vsf missing"),
    "coupling by part": (lambda text: text.replace("[coupling.vin_vdiff]", "[coupling]")
                         .replace("[coupling.vin_vsf]\ncapacitors = 20\n", ""),
                         r"\[coupling\]: vin_vdiff, vin_vsf missing"),
    "pair not a table": (lambda text: text.replace("[coupling.vin_vsf]\ncapacitors = 20\n",
                                                   "[coupling]\nvin_vsf = 20\n"),
                         "coupling.vin_vsf must be a table"),
    "vin_vsf zero": (lambda text: text.replace("capacitors = 20\n", "capacitors = 0\n"), "is not a budget"),
    "routing missing": (lambda text: text.replace("vin_vdiff = 0.1\n", ""), r"\[routing\]: vin_vdiff missing"),
    "vin_vsf routing missing": (lambda text: text.replace("vin_vsf = 0\n", ""), r"\[routing\]: vin_vsf missing"),
    "negative routing": (lambda text: text.replace("vsf = 4\n", "vsf = -4\n"), "is not a budget"),
    "extraction missing": (lambda text: text.replace('tree = "hand-written"\n', ""), "tree missing"),
    "finger missing": (lambda text: text.replace("finger_um = [1.0, 4.0]\n", ""), r"\[extraction\]: finger_um missing"),
    "finger of one number": (lambda text: text.replace("[1.0, 4.0]", "[1.0]"), r"\[1.0\] is not \[W, L\]"),
    "finger of three numbers": (lambda text: text.replace("[1.0, 4.0]", "[1.0, 4.0, 2.0]"), r"is not \[W, L\]"),
    "finger as a number": (lambda text: text.replace("[1.0, 4.0]", "4.0"), r"is not \[W, L\]"),
    "finger as text": (lambda text: text.replace("[1.0, 4.0]", '["1.0", "4.0"]'), "'1.0' is not a number of um"),
    "finger as booleans": (lambda text: text.replace("[1.0, 4.0]", "[true, true]"), "True is not a number of um"),
    "negative finger": (lambda text: text.replace("[1.0, 4.0]", "[1.0, -4.0]"), "-4.0 um is not a finger size"),
    "zero finger": (lambda text: text.replace("[1.0, 4.0]", "[0, 4.0]"), "0 um is not a finger size"),
    "infinite finger": (lambda text: text.replace("[1.0, 4.0]", "[inf, 4.0]"), "Infinity um is not a finger size"),
    "date as text": (lambda text: text.replace("date = 2026-12-20", 'date = "2026-12-20"'), "date must be a date"),
    "empty command": (lambda text: text.replace('command = "signoff extract parts.toml amplifier"', 'command = " "'),
                      "command must be a text"),
    "wiring not a table": (lambda text: "wiring = 3\n" + text[:text.index("[wiring.")] + text[text.index("[coupling."):],
                           "wiring must be a table"),
    "empty file": (lambda text: "", "coupling, extraction, routing, wiring missing"),
}


@pytest.mark.parametrize("case", GARBLED_TABLES)
def test_garbled_table_fails(tmp_path, cases, case):
    change, message = GARBLED_TABLES[case]
    path = written(tmp_path, change(table_text(cases)), "budgets.toml")
    with pytest.raises(WiringTableError, match=message):
        read(path)


def test_missing_table_fails(tmp_path, cases, capsys):
    with pytest.raises(WiringTableError, match="cannot read the table"):
        read(tmp_path / "absent.toml")
    arguments = ["--cell", "amplifier", "--table", str(tmp_path / "absent.toml"), str(cases / "wiring_amplifier.spice")]
    assert main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "cannot read the table" in output.err


def test_garbled_table_fails_the_command(tmp_path, cases, capsys):
    path = written(tmp_path, table_text(cases).replace("off_x = 2\n", ""), "budgets.toml")
    assert main(["--cell", "amplifier", "--table", str(path), str(cases / "wiring_amplifier.spice")]) == 1
    assert capsys.readouterr().out == ""


def test_sizing_views_of_the_table(cases):
    path = cases / "wiring_budgets.toml"
    assert read(path).finger_um == (1.0, 4.0)

    parts = budgets(path)
    assert set(parts) == set(PART_NETS)
    assert parts["amplifier"] == {"vin": 4e-15, "vdiff": 5e-15, "on_out": 2e-15, "off_out": 1.5e-15,
                                  "off_x": 2e-15, "vin_vdiff": 0.5e-15}
    assert parts["capacitors"] == {"vin": 30e-15, "vsf": 30e-15, "vdiff": 2e-15, "vin_vdiff": 1.2e-15,
                                   "vin_vsf": 20e-15}
    assert parts["logic"] == {"vin": 2e-15, "vdiff": 2.5e-15, "vin_vdiff": 0.2e-15}
    assert parts["front"] == {"vp": 15e-15, "vsf": 6e-15}

    allowances = routing(path)
    assert set(allowances) == {*ROUTED_NETS, *COUPLINGS}
    assert allowances["vin_vdiff"] == 0.1e-15
    assert allowances["vin_vsf"] == allowances["on_out"] == 0

    summed = totals(path)
    assert summed["vin"] == pytest.approx(4e-15 + 30e-15 + 2e-15 + 6e-15)
    assert summed["vsf"] == pytest.approx(30e-15 + 6e-15 + 4e-15)
    assert summed["off_x"] == pytest.approx(2e-15)
    assert summed["on_out"] == pytest.approx(2e-15)
    assert summed["vin_vdiff"] == pytest.approx(0.5e-15 + 1.2e-15 + 0.2e-15 + 0.1e-15)
    assert summed["vin_vsf"] == pytest.approx(20e-15)


# THE PIXEL'S TABLE AND SIGNOFF

def test_committed_table_reads():
    table = read()
    assert set(table.wiring) == set(PART_NETS)
    assert {pair: tuple(parts) for pair, parts in table.coupling.items()} == COUPLINGS
    assert set(table.routing) == {*ROUTED_NETS, *COUPLINGS}
    assert len(table.finger_um) == 2 and min(table.finger_um) > 0


def test_each_pair_joins_nets_of_its_parts():
    assert set(PAIR_NETS) == set(COUPLINGS)
    for pair, parts in COUPLINGS.items():
        for part in parts:
            assert set(PAIR_NETS[pair]) <= set(PART_NETS[part])


def test_every_budgeted_part_has_a_bench_and_a_row():
    configuration = tomllib.loads((ROOT / "signoff/pixel.toml").read_text())
    benches = {bench["name"]: bench for bench in configuration["bench"]}
    rows = {row["figure"]: row for row in configuration["spec"]}
    for part in PART_NETS:
        bench = benches[f"wiring_{part}"]
        assert bench["cell"] == part
        assert bench["command"] == f"python3 benches/wiring.py --cell {part}"
        assert bench["no_corners"]
        row = rows[f"wiring_{part}.wiring_ratio"]
        assert row["cell"] == part
        assert row["max"] == 1
        assert "min" not in row


def test_launcher_reads_signoff_netlist(tmp_path, cases):
    environment = {"SIGNOFF_NETLIST": str(cases / "wiring_two_over.spice"), "PATH": os.environ.get("PATH", "")}
    command = [sys.executable, str(ROOT / "benches" / "wiring.py"), "--cell", "amplifier",
               "--table", str(cases / "wiring_budgets.toml")]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["wiring_ratio"] == "1.3"
    assert "  off_x: 2.6 fF against a budget of 2 fF (ratio 1.3)" in result.stdout.splitlines()

    environment["SIGNOFF_NETLIST"] = str(tmp_path / "missing.spice")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read the file" in result.stderr
