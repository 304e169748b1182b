import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from hadpix.measure.coupling import NETS, CouplingError, coupling, main, spice_value

LOGIC_PORTS = "rr,ra,cron,croff,ca,vin,vdiff"


def netlist(folder: Path, text: str, name: str = "cell.spice") -> Path:
    path = folder / name
    path.write_text(text)
    return path


def cell(*lines: str, ports: str = "RR RA CRON CROFF CA VIN VSF VDIFF VSS") -> str:
    return "\n".join([f".subckt part {ports}", *lines, ".ends part", ""])


# HAND-WRITTEN EXTRACTION

def test_logic_part_figures(cases):
    found = coupling(cases / "coupling_logic.spice", tuple(LOGIC_PORTS.split(",")))
    figures = found.figures()
    assert figures["coupling_ra_vin_ff"] == Decimal("0.201")
    assert figures["coupling_ca_vdiff_ff"] == Decimal("0.199")
    assert figures["coupling_rr_vin_ff"] == Decimal("0.025")
    assert figures["coupling_croff_vdiff_ff"] == Decimal("0.04")
    assert figures["coupling_cron_vin_ff"] == 0
    assert figures["coupling_max_ff"] == Decimal("0.201")
    assert figures["coupling_over_limit"] == 1
    assert found.absent == ["vsf"]
    assert not any("vsf" in name for name in figures)
    assert len(found.pairs) == 10


def test_limit_is_exclusive_and_exact(tmp_path):
    at_limit = cell("C1 RA VIN 0.2f", "C2 CA VDIFF 0.1f", "C3 CA VDIFF 100a")
    found = coupling(netlist(tmp_path, at_limit), NETS)
    assert found.figures()["coupling_ca_vdiff_ff"] == Decimal("0.2")
    assert found.over_limit == 0
    just_past = cell("C1 RA VIN 0.2f", "C2 RA VIN 1e-22")
    assert coupling(netlist(tmp_path, just_past), NETS).over_limit == 1


def test_either_order_gives_the_same_sum(tmp_path):
    aggressor_first = coupling(netlist(tmp_path, cell("C1 RA VIN 0.13f", "C2 RA VIN 0.05f"), "a.spice"), NETS)
    victim_first = coupling(netlist(tmp_path, cell("C1 VIN RA 0.13f", "C2 vin ra 0.05f"), "b.spice"), NETS)
    assert aggressor_first.pairs[("ra", "vin")] == victim_first.pairs[("ra", "vin")] == Decimal("0.18")


@pytest.mark.parametrize("order", [0, 1])
def test_largest_pair_in_either_order(tmp_path, order):
    lines = ["C1 CROFF VSF 0.31f", "C2 VDIFF CA 0.07f"]
    if order:
        lines.reverse()
    found = coupling(netlist(tmp_path, cell(*lines)), NETS)
    assert found.largest == Decimal("0.31")
    assert found.over_limit == 1
    assert found.pairs[("ca", "vdiff")] == Decimal("0.07")


def test_pieces_are_summed_into_their_net(tmp_path):
    text = cell("R1 VIN VIN__label3xn0 10", "R2 VIN VIN.n1 10",
                "C1 RA__label5xt0 VIN__label3xn0 0.05f", "C2 RA VIN.n1 0.04f", "C3 RA.t2 VIN 0.03f")
    assert coupling(netlist(tmp_path, text), NETS).pairs[("ra", "vin")] == Decimal("0.12")


@pytest.mark.parametrize("text, farads", [
    ("0.2f", "2e-16"), ("200a", "2e-16"), ("0.0002p", "2e-16"), ("2e-16", "2e-16"), ("2E-16", "2e-16"),
    ("0.2fF", "2e-16"), ("0.2F", "2e-16"), ("2e-7n", "2e-16"), ("1MEG", "1e6"), ("1m", "1e-3"), (".5u", "5e-7"),
])
def test_unit_suffixes(text, farads):
    assert spice_value(text, "test") == Decimal(farads)


@pytest.mark.parametrize("text", ["nan", "inf", "1_0f", "0.2x", "f", "1e", "--1", "0.2ff1", "{cval}"])
def test_values_that_are_not_numbers(text):
    with pytest.raises(CouplingError, match="not a number"):
        spice_value(text, "test")


def test_continuation_and_comments(tmp_path):
    text = "* title\n.subckt part RA\n+ VIN VSS\nC1 RA\n* a comment between\n+ VIN 0.1f $ **FLOATING\n.ends\n"
    found = coupling(netlist(tmp_path, text), ("ra", "vin"))
    assert found.pairs == {("ra", "vin"): Decimal("0.1")}
    assert found.absent == ["rr", "cron", "croff", "ca", "vsf", "vdiff"]


def test_flat_netlist_without_subcircuit(tmp_path):
    found = coupling(netlist(tmp_path, "C0 A B 1f\nC1 ra vin 0.3f\n"), ("ra", "vin"))
    assert found.pairs == {("ra", "vin"): Decimal("0.3")}


def test_subcircuit_scopes(tmp_path):
    text = "\n".join([
        ".subckt inner A B",
        "C1 A B 0.06f",
        "C2 vin RA 5f",   # local nets of the subcircuit, not the cell's
        ".ends inner",
        ".subckt top RA VIN RR VDIFF",
        "X1 RA VIN inner",
        "X2 RR VDIFF inner",
        "C3 RA VDIFF 0.01f",
        ".ends top",
        "",
    ])
    found = coupling(netlist(tmp_path, text), ("ra", "rr", "vin", "vdiff"))
    assert found.pairs[("ra", "vin")] == Decimal("0.06")
    assert found.pairs[("rr", "vdiff")] == Decimal("0.06")
    assert found.pairs[("ra", "vdiff")] == Decimal("0.01")
    assert found.pairs[("rr", "vin")] == 0


def test_two_top_cells_need_a_name(tmp_path):
    text = ".subckt one RA VIN\nC1 RA VIN 0.1f\n.ends\n.subckt two RA VIN\nC1 RA VIN 0.3f\n.ends\n"
    path = netlist(tmp_path, text)
    with pytest.raises(CouplingError, match="2 top subcircuits"):
        coupling(path, ("ra", "vin"))
    assert coupling(path, ("ra", "vin"), "TWO").largest == Decimal("0.3")


# NETS ABSENT FROM THE NETLIST

def test_expected_net_absent_fails(tmp_path):
    path = netlist(tmp_path, cell("C1 RA VIN 0.1f", ports="RR RA CRON CROFF CA VIN VDIFF"))
    with pytest.raises(CouplingError, match="vsf expected but absent"):
        coupling(path, NETS)
    assert coupling(path, tuple(LOGIC_PORTS.split(","))).absent == ["vsf"]


def test_pair_without_capacitor_is_zero_when_both_nets_exist(tmp_path):
    found = coupling(netlist(tmp_path, cell("C1 RA VSS 1f")), NETS)
    assert found.pairs[("cron", "vsf")] == 0
    assert found.largest == 0
    assert len(found.pairs) == 15


# INPUTS THAT MUST FAIL

FAILING = {
    "empty": ("", "empty"),
    "blank": ("\n  \n", "empty"),
    "no capacitor": (cell("R1 RA VIN 10", "X1 RA VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5"),
                     "holds no capacitor"),
    "comments only": ("* nothing extracted\n", "holds no capacitor"),
    "garbled line": (cell("C1 RA VIN 0.1f", "this is not spice"), "not a C, R, D, M or X line"),
    "capacitor without value": (cell("C1 RA VIN"), "expected two nodes and a value"),
    "capacitor with model": (cell("C1 RA VIN cmodel"), "not a number"),
    "capacitor with extra field": (cell("C1 RA VIN 0.1f m=2"), "expected two nodes and a value"),
    "value not a number": (cell("C1 RA VIN 0.1q"), "not a number"),
    "nan value": (cell("C1 RA VIN nan"), "not a number"),
    "resistor value": (cell("C1 RA VIN 0.1f", "R1 RA RA__1 ohms"), "not a number"),
    "bad parameter": (cell("C1 RA VIN 0.1f", "X1 RA VIN VSS VSS nfet w=wide"), "not a number"),
    "parameter before node": (cell("C1 RA VIN 0.1f", "X1 RA w=1 VIN nfet"), "positional field after"),
    "include": (".include other.spice\n" + cell("C1 RA VIN 0.1f"), "not read by the coupling check"),
    "lonely continuation": ("+ RA VIN\n" + cell("C1 RA VIN 0.1f"), "continuation with no line"),
    "unclosed subcircuit": (".subckt part RA VIN\nC1 RA VIN 0.1f\n", "has no .ends"),
    "wrong ends": (".subckt part RA VIN\nC1 RA VIN 0.1f\n.ends other\n", "does not close part"),
    "stray ends": ("C1 RA VIN 0.1f\n.ends\n", "outside a subcircuit"),
    "duplicate element": (cell("C1 RA VIN 0.1f", "c1 RA VIN 0.1f"), "appears twice"),
    "negative coupling": (cell("C1 RA VIN 0.3f", "C2 VIN RA -0.2f"), "negative capacitance"),
    "port count": (".subckt inner A B\nC1 A B 1f\n.ends\n" + cell("X1 RA inner"), "has 1 nodes"),
}


@pytest.mark.parametrize("case", FAILING)
def test_input_fails(tmp_path, case):
    text, message = FAILING[case]
    with pytest.raises(CouplingError, match=message):
        coupling(netlist(tmp_path, text), NETS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CouplingError, match="cannot read"):
        coupling(tmp_path / "absent.spice", NETS)


@pytest.mark.parametrize("arguments", [
    ["--expect", "all", "{missing}"],
    ["--expect", "all", "{empty}"],
    ["--expect", "all", "{garbled}"],
    ["--expect", "ra,vin,vsx", "{good}"],
    ["{good}"],
    ["--expect", "all", "--expect", "ra", "{good}"],
])
def test_command_fails_without_figures(tmp_path, capsys, arguments):
    paths = {"missing": tmp_path / "missing.spice", "empty": netlist(tmp_path, "", "empty.spice"),
             "garbled": netlist(tmp_path, cell("C1 RA VIN 0.1f", "C2 RA VIN"), "garbled.spice"),
             "good": netlist(tmp_path, cell("C1 RA VIN 0.1f"), "good.spice")}
    assert main([argument.format(**paths) for argument in arguments]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("coupling: ")


def test_launcher_reads_signoff_netlist(cases):
    root = Path(__file__).resolve().parents[1]
    environment = {"SIGNOFF_NETLIST": str(cases / "coupling_logic.spice"), "PATH": os.environ.get("PATH", "")}
    result = subprocess.run([sys.executable, str(root / "benches" / "coupling.py"), "--expect", LOGIC_PORTS.upper()],
                            cwd=root, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "coupling_ra_vin_ff = 0.201" in lines
    assert "coupling_ca_vdiff_ff = 0.199" in lines
    assert "coupling_max_ff = 0.201" in lines
    assert "coupling_over_limit = 1" in lines
    assert "absent nets, not expected in this cell: vsf" in lines

    result = subprocess.run([sys.executable, str(root / "benches" / "coupling.py"), "--expect", "all"],
                            cwd=root, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "vsf expected but absent" in result.stderr


# MAGIC AGAINST A HAND FIGURE

# sky130A.tech, extract style ngspice, nominal capacitances (the variant that signoff extracts with)
M3_OVER_M2_AREA = 86.19   # aF/um2, defaultoverlap allm3 metal3 allm2 metal2
M3_EDGE_ONTO_M2 = 69.85   # aF/um, defaultsideoverlap allm3 metal3 allm2 metal2
M2_EDGE_ONTO_M3 = 44.43   # aF/um, defaultsideoverlap allm2 metal2 allm3 metal3
WIRE_LENGTH = 40.0        # um, so that each wire runs well past the other's fringe halo of 8 um
TOLERANCE = 0.05

EXTRACT = """crashbackups stop
if {[catch {
drc off
gds read "crossing.gds"
load "crossing"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o crossing.spice
} problem]} { puts "Error: $problem" } else { puts "\\nSCRIPT FINISHED" }
quit -noprompt
"""


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so Magic has no technology file"
    return Path(root) / "sky130A" / "libs.tech" / "magic"


def draw_crossing(path: Path, met2_width: float, met3_width: float) -> None:
    """A met2 wire (RA) along x crossing under a met3 wire (VIN) along y, at their middles."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("crossing")
    middle = WIRE_LENGTH / 2
    top.shapes(layout.layer(69, 20)).insert(db.DBox(0, middle - met2_width / 2, WIRE_LENGTH, middle + met2_width / 2))
    top.shapes(layout.layer(70, 20)).insert(db.DBox(middle - met3_width / 2, 0, middle + met3_width / 2, WIRE_LENGTH))
    top.shapes(layout.layer(69, 5)).insert(db.DText("RA", 1, middle))
    top.shapes(layout.layer(70, 5)).insert(db.DText("VIN", middle, 1))
    layout.write(str(path))


def hand_figure_ff(met2_width: float, met3_width: float) -> float:
    area = M3_OVER_M2_AREA * met2_width * met3_width
    fringe = 2 * M3_EDGE_ONTO_M2 * met2_width + 2 * M2_EDGE_ONTO_M3 * met3_width
    return (area + fringe) / 1000


def test_coefficients_are_the_kits():
    text = (kit_root() / "sky130A.tech").read_text()
    nominal = text[text.index("# Nominal capacitances"):]
    for rule, value in [("defaultoverlap +allm3 metal3 allm2 metal2", M3_OVER_M2_AREA),
                        ("defaultsideoverlap +allm3 metal3 allm2 metal2", M3_EDGE_ONTO_M2),
                        ("defaultsideoverlap +allm2 metal2 allm3 metal3", M2_EDGE_ONTO_M3)]:
        match = re.search(rf"^\s*{rule}\s+([\d.]+)\s*$", nominal, re.MULTILINE)
        assert match, f"{rule} not found in the nominal capacitances"
        assert float(match.group(1)) == value


# 10 um by 10 um is mostly area (79 %), 1 um by 1 um mostly fringe (73 %)
@pytest.mark.parametrize("met2_width, met3_width", [(10.0, 10.0), (1.0, 1.0), (2.0, 4.0)])
def test_magic_crossing_against_hand_figure(tmp_path, met2_width, met3_width):
    magic = shutil.which("magic")
    assert magic, "Magic is not on the PATH"
    draw_crossing(tmp_path / "crossing.gds", met2_width, met3_width)
    (tmp_path / "extract.tcl").write_text(EXTRACT)
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(kit_root() / "sky130A.magicrc"),
                             "extract.tcl"], cwd=tmp_path, capture_output=True, text=True)
    assert "SCRIPT FINISHED" in result.stdout, result.stdout + result.stderr

    found = coupling(tmp_path / "crossing.spice", ("ra", "vin"))
    extracted = float(found.pairs[("ra", "vin")])
    expected = hand_figure_ff(met2_width, met3_width)
    assert abs(extracted / expected - 1) < TOLERANCE, f"{extracted:.4f} fF extracted, {expected:.4f} fF by hand"
