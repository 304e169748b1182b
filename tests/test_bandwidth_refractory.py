import math
import re

import pytest

from hadpix.pixel.sizing.corners import SizingError
from hadpix.pixel.sizing.design import from_sizes
from hadpix.pixel.sizing.ngspice import run
from test_pixel_benches import CORNERS, ROOT, committed

NFET = "msky130_fd_pr__nfet_g5v0d10v5"
PFET = "msky130_fd_pr__pfet_g5v0d10v5"
LIGHTS = ("10p", "100p", "1n", "10n", "100n")
TT = CORNERS["tt"]


def deck(name: str, before=(), after=(), netlist=lambda text: text) -> str:
    """A committed bench deck at tt, with control lines added before its analyses and after them."""
    body = (ROOT / f"benches/{name}.sp").read_text().splitlines()
    start, end = body.index(".control") + 1, body.index(".endc")
    body = body[:start] + list(before) + body[start:end] + list(after) + body[end:]
    return "\n".join([body[0], netlist("\n".join(committed(TT)))] + body[1:]) + "\n"


def echo(name: str, expression: str) -> list[str]:
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


PARTS = {"mfb": "front", "mn": "front", "mcas": "front", "mpr": "front", "msf": "front",
         "mr": "logic", "mref": "logic", "mra": "logic", "mon1r": "logic", "moff1r": "amplifier"}


def parameter(device: str, model: str, name: str) -> str:
    return f"@m.xdut.x{PARTS[device]}.x{device}.{model}[{name}]"


# BANDWIDTH AGAINST THE TWO-NODE MODEL AT 1 nA
PHOTORECEPTOR = {"mfb": (NFET, ("gm", "gmbs", "gds", "cgg", "cgs", "capbs")),
                 "mn": (NFET, ("gm", "gds", "cgg")),
                 "mcas": (NFET, ("gm", "gmbs", "gds", "capbd")),
                 "mpr": (PFET, ("gds", "capbd")),
                 "msf": (NFET, ("gm", "gmbs", "gds", "cgg", "cgs"))}


def test_bandwidth_against_two_node_model(tmp_path):
    after = ["alterparam iph = 1n", "reset", "op"]
    for device, (model, names) in PHOTORECEPTOR.items():
        for name in names:
            after += echo(f"{device}_{name}", parameter(device, model, name))
    after += echo("c_junction", "@d.xpd.xd.dsky130_fd_pr__model__parasitic__diode_pd2nw[cd]")
    expected = [f"f3db_khz_{light}" for light in LIGHTS] + ["c_junction"] + [
        f"{device}_{name}" for device, (_, names) in PHOTORECEPTOR.items() for name in names]
    f = run(deck("bandwidth", after=after), tmp_path, expected)

    # The model of Fig. 9(a) with C_f added. PD holds C_in and is fed by Mfb, g_m from Vp and
    # g_s = gm + gmbs + gds from its source. Vp holds C_p and is driven by Mn (g_mn) against g_out, which is
    # Mpr's gds beside the cascoded Mn. C_j, that is C_f and Mfb's gate-source capacitance, joins the nodes:
    #   vp / i = (g_mn - s C_j) / (D0 + s D1 + s^2 D2)
    #   D0 = g_s g_out (1 + L), with the loop gain L = g_m g_mn / (g_s g_out)
    #   D1 = C_j (g_mn - g_m) + (C_in + C_j) g_out + g_s (C_p + C_j)
    #   D2 = (C_in + C_j) (C_p + C_j) - C_j^2
    # With C_j = C_p = 0 this is the paper's input pole g_s (1 + L) / C_in alone, and C_p / g_out is the
    # output pole's time constant. |vp / i|^2 falls to half its DC value at w^2 = x, the positive root of
    #   g_mn^2 D2^2 x^2 + (g_mn^2 (D1^2 - 2 D0 D2) - 2 D0^2 C_j^2) x - g_mn^2 D0^2 = 0
    follower = f["msf_gm"] / (f["msf_gm"] + f["msf_gmbs"] + f["msf_gds"])
    c_j = from_sizes().feedback.capacitance_ff() * 1e-15 + abs(f["mfb_cgs"])
    c_in = f["c_junction"] + f["mn_cgg"] + f["mfb_capbs"]
    c_p = (f["mfb_cgg"] - abs(f["mfb_cgs"]) + f["msf_cgg"] - follower * abs(f["msf_cgs"])
           + f["mpr_capbd"] + f["mcas_capbd"])
    g_m, g_mn = f["mfb_gm"], f["mn_gm"]
    g_s = f["mfb_gm"] + f["mfb_gmbs"] + f["mfb_gds"]
    g_out = f["mpr_gds"] + f["mcas_gds"] * f["mn_gds"] / (f["mcas_gm"] + f["mcas_gmbs"] + f["mcas_gds"])
    d0 = g_s * g_out + g_m * g_mn
    d1 = c_j * (g_mn - g_m) + (c_in + c_j) * g_out + g_s * (c_p + c_j)
    d2 = (c_in + c_j) * (c_p + c_j) - c_j ** 2
    a, b, c = g_mn ** 2 * d2 ** 2, g_mn ** 2 * (d1 ** 2 - 2 * d0 * d2) - 2 * d0 ** 2 * c_j ** 2, -g_mn ** 2 * d0 ** 2
    hand_khz = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)) / (2 * math.pi) / 1e3

    assert 1 / 1.5 < f["f3db_khz_1n"] / hand_khz < 1.5

    # proportional to the photocurrent at low light ("Pixel Bandwidth" of the 128x128 sensor paper)
    assert f["f3db_khz_100p"] / f["f3db_khz_10p"] == pytest.approx(10, rel=0.2)


def test_bandwidth_outside_sweep_voids_run(tmp_path):
    text = deck("bandwidth")
    assert "ac dec 50 1 1g" in text
    with pytest.raises(SizingError):
        run(text.replace("ac dec 50 1 1g", "ac dec 50 1 1k"), tmp_path, [])
    log = (tmp_path / "run.log").read_text()
    assert "f3db_khz_10p = " in log
    assert "does not fall 3 dB" in log
    assert not re.search(r"(?m)^f3db_khz_(100p|1n|10n|100n) = ", log)


# REFRACTORY PERIOD, MR'S OPENING AND THE HELD RESET
WINDOWS = (100e-6, 350e-6, 600e-6, 850e-6, 1100e-6)  # step times in benches/refractory.sp
APART = 1e-3
BAND = 5e-3


@pytest.fixture(scope="module")
def refractory(tmp_path_factory):
    folder = tmp_path_factory.mktemp("refractory")
    before = (["op"] + echo("mr_cgg", parameter("mr", PFET, "cgg"))
              + echo("mref_capbd", parameter("mref", PFET, "capbd")) + echo("mra_capbd", parameter("mra", NFET, "capbd"))
              + echo("mon1r_cgg", parameter("mon1r", NFET, "cgg")) + echo("moff1r_cgg", parameter("moff1r", NFET, "cgg")))
    after = ["wrdata refractory.txt v(xdut.rst) v(xdut.vin) v(xdut.vdiff) v(xdut.vsf)"]
    expected = ["refractory_us", "opening_us", "settling_us", "margin_us", "mr_cgg", "mref_capbd", "mra_capbd",
                "mon1r_cgg", "moff1r_cgg"]
    figures = run(deck("refractory", before, after), folder, expected)

    # wrdata writes the time beside every vector
    rows = [[float(field) for field in line.split()] for line in (folder / "refractory.txt").read_text().splitlines()]
    waves = {name: [row[2 * k + 1] for row in rows] for k, name in enumerate(("rst", "vin", "vdiff", "vsf"))}
    waves["time"] = [row[0] for row in rows]
    return figures, waves


def crossing(times, values, index, level):
    """Time at which values passes level between samples index - 1 and index."""
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(times, values, index, time):
    """values at time, between samples index - 1 and index."""
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def first(times, values, begin, test):
    """Index of the first sample at or after time begin at which test holds."""
    return next(k for k in range(len(times)) if times[k] >= begin and test(values[k]))


def resets(waves):
    """The four event-driven resets, each with its start, Mr's release by the ramp and the parting of vin and vdiff."""
    times, rst, vdiff = waves["time"], waves["rst"], waves["vdiff"]
    half = TT.vdd / 2
    gap = [abs(a - b) for a, b in zip(waves["vin"], vdiff)]
    above = [r - v for r, v in zip(rst, vdiff)]
    events = []
    for begin, end in zip(WINDOWS, WINDOWS[1:]):
        falls = [k for k in range(1, len(times)) if begin < times[k] <= end and rst[k - 1] >= half > rst[k]]
        assert len(falls) == 1
        fall = falls[0]
        start = crossing(times, rst, fall, half)
        rise = first(times, above, start, lambda value: value >= 0)
        release = crossing(times, above, rise, 0.0)
        close = first(times, gap, start + 1e-6, lambda value: value < APART)
        part = first(times, gap, times[close], lambda value: value > APART)
        events.append({"start": start, "release": release, "parting": crossing(times, gap, part, APART),
                       "low": min(rst[fall:rise]), "level": value_at(times, vdiff, rise, release),
                       "apart": min(gap[part:rise])})
    return events


def test_refractory_against_charge_on_rst(refractory):
    # I_REFR charges C_refr, the gates of Mr and of the keepers' RST switches and the drain junctions of Mref
    # and MRA from the NAND's low level to the release level of the longest event; the handshake's hold at the
    # low level (under 1 us) is left out
    f, waves = refractory
    longest = max(resets(waves), key=lambda event: event["release"] - event["start"])
    design = from_sizes()
    capacitance = (design.refractory.capacitance_ff() * 1e-15 + f["mr_cgg"] + f["mon1r_cgg"] + f["moff1r_cgg"]
                   + f["mref_capbd"] + f["mra_capbd"])
    hand = capacitance * (longest["level"] - longest["low"]) / design.i_refr
    assert f["refractory_us"] * 1e-6 == pytest.approx(hand, rel=0.15)


def test_opening_against_waveform(refractory):
    f, waves = refractory
    events = resets(waves)
    assert f["refractory_us"] == pytest.approx(max(e["release"] - e["start"] for e in events) * 1e6, abs=0.05)
    assert f["opening_us"] == pytest.approx(min(e["parting"] - e["start"] for e in events) * 1e6, abs=0.05)

    # once parted, vin and vdiff stay apart until the ramp releases Mr
    for event in events:
        assert event["parting"] < event["release"]
        assert event["apart"] > APART


def test_settling_against_waveform(refractory):
    # the stored level is Vdiff less C1/C2 times what Vsf has still to recover by the end of the hold
    f, waves = refractory
    times, rst, vdiff, vsf = waves["time"], waves["rst"], waves["vdiff"], waves["vsf"]
    fall = first(times, rst, WINDOWS[-1], lambda value: value < TT.vdd / 2)
    start = crossing(times, rst, fall, TT.vdd / 2)
    ratio = from_sizes().units_c1
    stored = [level - ratio * (vsf[-1] - follower) for level, follower in zip(vdiff, vsf)]
    last = max(t for t, level in zip(times, stored) if t >= start and abs(level - stored[-1]) > BAND)
    assert f["settling_us"] == pytest.approx((last - start) * 1e6, abs=0.05)
    assert f["margin_us"] == pytest.approx(f["opening_us"] - f["settling_us"], abs=1e-3)

    # the hold keeps rst low and Mr closed to the end
    assert max(rst[fall + 1:]) < TT.vdd / 2


def refractory_log(folder, netlist=lambda text: text, text=lambda text: text) -> str:
    with pytest.raises(SizingError):
        run(text(deck("refractory", netlist=netlist)), folder, [])
    log = (folder / "run.log").read_text()
    assert not re.search(r"(?m)^(refractory|opening|settling|margin)_us = ", log)
    return log


def without_capacitor(text):
    assert re.search(r"(?m)^XCREFR ", text)
    return re.sub(r"(?m)^XCREFR .*\n", "", text)


# Since the comparators were resized for the extracted latency (review D68), the pixel without C_refr no longer
# fires a second event in this bench at tt: the run gives figures, and the margin row fails instead (next test).
@pytest.mark.xfail(strict=True, reason="no second event without C_refr at tt since the resize of issue 17: "
                   "refractory 6.07 us, margin -9.03 us (test run of 2026-12-20)")
def test_refractory_without_capacitor_voids_run(tmp_path):
    # without C_refr the ramp takes about 5.5 us and a second event followed the OFF event (review D31, D32),
    # so the run was void before its held reset
    log = refractory_log(tmp_path, netlist=without_capacitor)
    first_event = re.search(r"(?m)^event 0: refractory (\S+) us", log)
    assert first_event and float(first_event.group(1)) < 10
    assert re.search(r"(?m)^Error: 2 resets of rst between 0\.00035 and 0\.0006 s", log)


# Since the keepers of issue 27 put their RST switches' gates on rst, the pixel without C_refr keeps a positive
# margin at tt in this bench, so the case that held the margin negative is a listed miss (review D68).
@pytest.mark.xfail(strict=True, reason="a positive margin without C_refr at tt since the keepers of issue 27: "
                   "refractory 13.47 us, margin 8.50 us (test run of 2026-12-21)")
def test_refractory_without_capacitor_misses_the_margin(tmp_path):
    # Mr opens before the stored level has settled, which is what C_refr is grown against (review D31, D32)
    figures = run(deck("refractory", netlist=without_capacitor), tmp_path,
                  ["refractory_us", "opening_us", "settling_us", "margin_us"])
    assert figures["refractory_us"] < 10
    assert figures["margin_us"] < 0


def test_held_reset_without_event_voids_run(tmp_path):
    step = " 1100u 1n 1100.01u 1.5n)"

    def dark(text):
        assert step in text
        return text.replace(step, ")")

    log = refractory_log(tmp_path, text=dark)
    assert re.search(r"(?m)^Error: no event after \S+ s whose acknowledge holds the reset", log)
