from pathlib import Path

import pytest

from hadpix.pixel import sizes
from hadpix.pixel.corners import header, load_corners
from hadpix.pixel.events import power_figures
from hadpix.pixel.ngspice import run

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {corner.name: corner for corner in load_corners()}
SETTLE = 200e-6


def committed(corner) -> list[str]:
    """Models, the committed pixel netlist and bench parts, gear integration as the benches use."""
    return [header(corner), ".option method=gear", (ROOT / "views/spice/pixel.spice").read_text(),
            (ROOT / "benches/pixel_parts.spice").read_text()]


def pulse(start, width, vdd):
    return f"{start:g} 0 {start + 10e-9:g} {vdd:g} {start + width:g} {vdd:g} {start + width + 10e-9:g} 0"


# RESET SETTLING (review D31, D32)
@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_stored_level_does_not_depend_on_the_reset(tmp_path, name):
    # long reset first, then a short one, then an OFF event that the periphery answers; every level is
    # read SETTLE after its release, so the leakage drift at 85 C is the same in each
    corner = CORNERS[name]
    vdd = corner.vdd
    deck = ["pixel reset settling"] + committed(corner) + [
        f"VDD vdd 0 {vdd:g}", f"VBIAS vbias 0 {vdd:g}",
        "XBIAS pr cas sf diff dcas on off refr vbias 0 pixel_bias", "XPD pd 0 pixel_photodiode",
        "XPER rr cron croff ra ca force vdd pixel_periphery",
        "XDUT vdd 0 vdd pd pr cas sf diff dcas on off refr rr cron croff ra ca gr pixel",
        f"VGR gr 0 pwl(0 {vdd:g} 20u {vdd:g} 20.001u 0)",
        f"VFORCE force 0 pwl(0 0 {pulse(100e-6, 20e-6, vdd)} {pulse(400e-6, 1e-6, vdd)})",
        "IPH pd 0 pwl(0 1n 700u 1n 701u 0.8n)",
        ".control", "tran 20n 1.2m 0 200n",
        f"meas tran long find v(xdut.vdiff) at={120e-6 + SETTLE:g}",
        f"meas tran short find v(xdut.vdiff) at={401e-6 + SETTLE:g}",
        f"meas tran acknowledged when v(ra)={vdd / 2:g} fall=1 td=701u",
        f"let reading = acknowledged + {SETTLE:g}",
        "meas tran event find v(xdut.vdiff) at=$&reading",
        "meas tran lowest min v(croff) from=701u to=1.2m",
        "let short_mv = (short - long) * 1000", "let event_mv = (event - long) * 1000",
        'echo "short_mv = $&short_mv"', 'echo "event_mv = $&event_mv"', 'echo "lowest = $&lowest"',
        ".endc", ".end", ""]
    figures = run("\n".join(deck), tmp_path, ["short_mv", "event_mv", "lowest"])
    assert figures["lowest"] < vdd / 3, "no OFF request"
    assert abs(figures["short_mv"]) <= 2.0
    assert abs(figures["event_mv"]) <= 2.0


# STATIC POWER AGAINST THE BIAS CURRENTS
def test_static_power_against_bias_currents(tmp_path):
    # light just short of the ON threshold, so MONp carries nearly I_ON
    corner = CORNERS["tt"]
    body = (ROOT / "benches/power.sp").read_text().splitlines()
    deck = [body[0]] + committed(corner) + [
        ".param iph=1n", ".param theta_on={theta_on_tt} dark={dark_tt}"] + body[1:]
    run("\n".join(deck) + "\n", tmp_path, [])
    figures = power_figures(tmp_path / "power.txt")

    currents = sizes.CURRENTS
    hand_nw = corner.vdd * (currents["PR"] + currents["SF"] + currents["DIFF"] + currents["ON"] + currents["OFF"]
                            + 1e-9) * 1e9
    assert figures["static_nw"] == pytest.approx(hand_nw, rel=0.05)
    assert figures["reset_nw"] < figures["threshold_nw"]
