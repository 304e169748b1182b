import math
import os
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import BENCH_OPTIONS
from hadpix.measure.power import power_figures
from hadpix.measure.threshold import threshold_figures
from hadpix.pixel.sizing import sizes
from hadpix.pixel.sizing.corners import header, load_corners
from hadpix.pixel.sizing.ngspice import run

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {corner.name: corner for corner in load_corners()}
SETTLE = 200e-6


def committed(corner) -> list[str]:
    """Models, the committed pixel netlist and bench parts, with the benches' solver options."""
    return [header(corner), f".option {BENCH_OPTIONS}", (ROOT / "views/spice/pixel.spice").read_text(),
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


# STATIC POWER AGAINST THE BIAS CURRENTS AND A HELD LIGHT
@pytest.fixture(scope="module")
def power_run(tmp_path_factory):
    """The power bench at tt and 1 nA on the committed netlist."""
    folder = tmp_path_factory.mktemp("power")
    body = (ROOT / "benches/power.sp").read_text().splitlines()
    deck = [body[0]] + committed(CORNERS["tt"]) + [
        ".param iph=1n", ".param theta_on={theta_on_tt} theta_off={theta_off_tt} dark={dark_tt}"] + body[1:]
    run("\n".join(deck) + "\n", folder, [])
    return folder / "power.txt"


def test_static_power_against_bias_currents(power_run):
    # light just short of the ON threshold, so MONp carries nearly I_ON
    figures = power_figures(power_run)
    currents = sizes.CURRENTS
    hand_nw = CORNERS["tt"].vdd * (currents["PR"] + currents["SF"] + currents["DIFF"] + currents["ON"]
                                   + currents["OFF"] + 1e-9) * 1e9
    assert figures["threshold_nw"] == pytest.approx(hand_nw, rel=0.05)
    assert figures["reset_nw"] < figures["threshold_nw"]


def test_trip_power_against_sizing(power_run, sized):
    # the sizing's bound with a comparator held at a trip point against the bench's slow ramps, at tt and 1 nA
    figures = power_figures(power_run)
    assert figures["trip_nw"] == pytest.approx(sized["power_trip_2"] * 1e9, rel=0.10)


def test_trip_reading_against_held_light(tmp_path):
    # The ramp reading takes the ramp as slow enough that the pixel's power follows Vdiff. The bench's ramp up,
    # with Vdiff written too, against the same pixel ramped to the light of 100 us before the ON ramp's largest
    # 10 us average and held there for 1 ms: where the ramp's Vdiff passes the held Vdiff, the ramp's 10 us
    # average must read the held power, both counted like the bench at iph.
    from hadpix.measure.power import AVERAGE, power_figures
    from hadpix.measure.waveform import read_waveform, value_at
    vdd = CORNERS["tt"].vdd
    body = (ROOT / "benches/power.sp").read_text().splitlines()
    head = [body[0]] + committed(CORNERS["tt"]) + [
        ".param iph=1n", ".param theta_on={theta_on_tt} theta_off={theta_off_tt} dark={dark_tt}"]
    ramp_deck = head + [line if not line.startswith("wrdata") else line + "\nwrdata vdiff.txt v(xdut.vdiff)"
                        for line in body[1:]]
    run("\n".join(ramp_deck) + "\n", tmp_path / "ramp", [])
    names = ("vdd", "supply", "photo", "rr", "cron", "croff", "marker", "ramps", "light")
    waveform = read_waveform(tmp_path / "ramp/power.txt", names)
    vdiff = read_waveform(tmp_path / "ramp/vdiff.txt", ("vdiff",)).signals["vdiff"]
    signals, times = waveform.signals, waveform.times
    power = [vdd * (-supply - photo - (light - 1e-9)) * 1e9
             for supply, photo, light in zip(signals["supply"], signals["photo"], signals["light"])]
    ramp = [index for index, value in enumerate(signals["ramps"]) if value > 0.5]
    out = next(index for index in ramp if signals["rr"][index] < 0.9 * vdd)
    area = [0.0]
    for index in range(ramp[0], out - 1):
        area.append(area[-1] + (times[index + 1] - times[index]) * (power[index] + power[index + 1]) / 2)
    stretch = times[ramp[0]:out]

    def average(first, last):
        return (value_at(stretch, area, last) - value_at(stretch, area, first)) / (last - first)

    reading, at = max((average(time - AVERAGE, time), time) for time in stretch if time - AVERAGE >= stretch[0])
    assert reading == pytest.approx(power_figures(tmp_path / "ramp/power.txt")["on_trip_nw"], rel=1e-6)
    logs = math.log(value_at(times, signals["light"], at - 100e-6) / 1e-9)

    # reset theta_on below 1 nA as the bench does, then the bench's ramp to the light found, then a hold
    theta = sizes.THETA_ON["tt"]
    reach = (theta + logs) / 100 + 3.9e-3
    keep = [line for line in body[1:] if not line.startswith(("VLOG", "+ 3900u", "VRAMP", "VMARK", "wrdata", "tran"))]
    deck = head + keep
    deck.insert(deck.index(".control") + 1, "tran 20n 6m 0 200n\n"
                "meas tran held_supply avg i(vdd) from=5m to=6m\nmeas tran held_photo avg i(vph) from=5m to=6m\n"
                "meas tran held_light avg v(light) from=5m to=6m\n"
                "meas tran held_vdiff avg v(xdut.vdiff) from=5m to=6m\n"
                "meas tran held_lowest min v(rr) from=4m to=6m\n"
                'echo "supply = $&held_supply"\necho "photo = $&held_photo"\necho "light = $&held_light"\n'
                'echo "vdiff = $&held_vdiff"\necho "lowest = $&held_lowest"')
    deck.insert(deck.index(".control"), f"VLOG loglight 0 pwl(0 0 2600u 0 2601u {-theta:g} 3900u {-theta:g} "
                                        f"{reach:g} {logs:g} 6m {logs:g})\nVRAMP ramps 0 0\nVMARK marker 0 0")
    figures = run("\n".join(deck) + "\n", tmp_path / "held", ["supply", "photo", "light", "vdiff", "lowest"])
    assert figures["lowest"] > 0.9 * vdd, "the held light gave a request"
    held = vdd * (-figures["supply"] - figures["photo"] - (figures["light"] - 1e-9)) * 1e9

    # the ramp's Vdiff falls towards the ON threshold; where it passes the held level
    crossing = next(times[index] for index in range(ramp[0], out) if vdiff[index] <= figures["vdiff"])
    assert stretch[0] + AVERAGE / 2 <= crossing <= stretch[-1] - AVERAGE / 2
    assert held == pytest.approx(average(crossing - AVERAGE / 2, crossing + AVERAGE / 2), rel=0.20)


# THE SIZING AGAINST THE WHOLE PIXEL AT TT
@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    from hadpix.pixel.sizing.design import from_sizes
    from hadpix.pixel.sizing.operating import simulate
    from hadpix.pixel.sizing.search import NO_WIRING, derive, pelgrom
    design = from_sizes()
    return derive(simulate(CORNERS["tt"], design, tmp_path_factory.mktemp("sizing")), design, pelgrom(), NO_WIRING)


def bench(name: str, folder: Path, iph: str, probes: str = "") -> Path:
    """One of the committed bench decks at tt and iph, with more nets written to stages.txt if asked."""
    body = [re.sub(r"\biph=\S+", f"iph={iph}", line) if line.startswith(".param iph=") else line
            for line in (ROOT / f"benches/{name}.sp").read_text().splitlines()]
    if probes:
        body.insert(body.index(".endc"), f"wrdata stages.txt {probes}")
    deck = [body[0]] + committed(CORNERS["tt"]) + body[1:]
    run("\n".join(deck) + "\n", folder, [])
    return folder / f"{name}.txt"


def test_gain_against_sizing(tmp_path, sized):
    from hadpix.measure.gain import gain_figures
    assert gain_figures(bench("gain", tmp_path, "1n"))["closed_loop"] == pytest.approx(sized["gain"], rel=0.01)


def test_event_time_against_latency_bench(tmp_path, sized):
    # the sizing's whole-pixel run times its OFF event from a -20 % step at 1 nA to the fall of RR, and the
    # latency bench from a -20 % step at 1.2 nA to the same fall
    from hadpix.measure.latency import latency_figures
    figures = latency_figures(bench("latency", tmp_path, "1n"))
    assert sized["request_time"] * 1e6 == pytest.approx(figures["latency_off_us"], rel=0.10)


def test_overshoot_against_three_node_model(tmp_path, sized):
    from hadpix.measure.latency import latency_figures
    figures = latency_figures(bench("latency", tmp_path, "10n"))
    assert figures["overshoot_pct"] / 100 == pytest.approx(sized["overshoot_3"], abs=0.04)


STEPS = {"on": (400e-6, 1.2), "off": (1300e-6, 0.8)}  # step time and ratio in benches/latency.sp
STAGES = ("photoreceptor", "follower", "differencing", "comparator")


@pytest.fixture(scope="module")
def stages(tmp_path_factory, sized):
    """Each node's arrival at the sizing's fraction of its final change, after each step at 1 nA."""
    import bisect
    import math
    folder = tmp_path_factory.mktemp("stages")
    bench("latency", folder, "1n", "v(xdut.vp) v(xdut.vsf) v(xdut.vdiff) v(rr)")
    rows = [[float(field) for field in line.split()] for line in (folder / "stages.txt").read_text().splitlines()]
    times = [row[0] for row in rows]
    nets = {net: [row[2 * index + 1] for row in rows] for index, net in enumerate(("vp", "vsf", "vdiff", "rr"))}

    def value(net, time):
        return nets[net][bisect.bisect_left(times, time)]

    def arrival(net, level, start, rising):
        for index in range(bisect.bisect_left(times, start), len(times)):
            if (nets[net][index] >= level) if rising else (nets[net][index] <= level):
                return times[index]
        raise AssertionError(f"{net} never reaches {level:.4g} V")

    measured = {}
    for polarity, (step, ratio) in STEPS.items():
        theta = sized[f"theta_{polarity}"]
        fraction = min(0.99, theta / abs(math.log(ratio)))
        rising = polarity == "on"
        before, settled = step - 0.1e-6, step + 500e-6
        vp = arrival("vp", value("vp", before) + fraction * (value("vp", settled) - value("vp", before)), step, rising)
        vsf_step = value("vsf", settled) - value("vsf", before)
        vsf = arrival("vsf", value("vsf", before) + fraction * vsf_step, step, rising)
        vdiff = arrival("vdiff", value("vdiff", before) - fraction * sized["gain"] * vsf_step, step, not rising)
        request = arrival("rr", CORNERS["tt"].vdd / 3, step, False)
        for stage, start, end in (("photoreceptor", step, vp), ("follower", vp, vsf), ("differencing", vsf, vdiff),
                                  ("comparator", vdiff, request)):
            measured[(polarity, stage)] = end - start
    return measured


# the follower after an ON step was 46 % late in the model before the fit of review D46; it is 25 % late now
# (2.50 against 2.00 us at tt), and the OFF comparator 27 % early (21.6 against 29.4 us)
@pytest.mark.parametrize("polarity, stage", [(polarity, stage) for polarity in STEPS for stage in STAGES])
def test_latency_by_stage_against_sizing(sized, stages, polarity, stage):
    # the bench's comparator stage runs to the request, so the model's logic stage joins it
    model = sized[f"latency_{polarity}_{stage}_2"]
    if stage == "comparator":
        model += sized[f"latency_{polarity}_logic_2"]
    assert model == pytest.approx(stages[(polarity, stage)], rel=0.30)


# THRESHOLDS AGAINST THE SIZING (review D5)
def test_threshold_against_sizing(tmp_path, sized):
    figures = threshold_figures(bench("threshold", tmp_path, "1n"))
    assert figures["theta_on_zero_pct"] / 100 == pytest.approx(sized["theta_on"], rel=0.15)
    assert figures["theta_off_zero_pct"] / 100 == pytest.approx(sized["theta_off"], rel=0.15)


# SIGMA THETA FROM THE KIT'S MISMATCH AGAINST THE SIZING'S ESTIMATE
SAMPLES = 40


def mismatch_sample(folder: Path, seed: int) -> dict[str, float]:
    corner = CORNERS["tt"]
    body = (ROOT / "benches/threshold.sp").read_text().splitlines()
    deck = [body[0], header(corner, mismatch=True), f".option seed={seed} {BENCH_OPTIONS}",
            (ROOT / "views/spice/pixel.spice").read_text(), (ROOT / "benches/pixel_parts.spice").read_text()] + body[1:]
    run("\n".join(deck) + "\n", folder, [])
    return threshold_figures(folder / "threshold.txt")


def test_sigma_theta_against_sizing(tmp_path, sized):
    # the sizing's estimate comes from the kit's Pelgrom coefficients of the comparator pairs and Mdp, and
    # a 40-sample sigma scatters about 11 % at one sigma, so the band is wide but rejects a factor of 2
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        samples = list(pool.map(lambda seed: mismatch_sample(tmp_path / f"seed{seed}", seed), range(1, SAMPLES + 1)))
    for polarity in ("on", "off"):
        sigma = statistics.stdev(sample[f"theta_{polarity}_pct"] for sample in samples)
        assert 0.6 < sigma / sized[f"sigma_theta_{polarity}"] < 1.6, f"{polarity}: {sigma:.3f} %"
