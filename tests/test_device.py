import pytest

from hadpix.device import DeviceError, Mos
from hadpix.primitives.mirror_tc import MirrorTestCell


def test_width_limit():
    with pytest.raises(DeviceError, match=r"M1 \(nfet_g5v0d10v5\): W = 0.415"):
        Mos("nfet_g5v0d10v5", 0.415, 1.0, name="M1")
    assert Mos("nfet_g5v0d10v5", 0.42, 1.0).w == 0.42


def test_length_limits():
    with pytest.raises(DeviceError, match="L = 0.495.*l_min"):
        Mos("pfet_g5v0d10v5", 1.0, 0.495)
    assert Mos("pfet_g5v0d10v5", 1.0, 0.5).l == 0.5
    assert Mos("nfet_g5v0d10v5", 1.0, 20.195).l == 20.195
    for model in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        for length in (20.2, 20.205):
            with pytest.raises(DeviceError, match=f"L = {length}.*l_max"):
                Mos(model, 1.0, length)


MODEL_DECK = """model bin at one length
{header}
X1 d d 0 0 sky130_fd_pr__{model} w=2 l={length}
V1 d 0 1
.control
op
.endc
.end
"""


@pytest.mark.parametrize("length, found", [(20.195, True), (20.2, False)])
def test_models_end_below_20_2(tmp_path, length, found):
    """The reason for the record's last length: ngspice, in the kit's compatibility mode as signoff
    runs it, finds no bin for L = 20.2 um."""
    import subprocess
    from hadpix.pixel.sizing.corners import header, load_corners
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    for model in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        deck = MODEL_DECK.format(header=header(load_corners()[0]), model=model, length=length)
        (tmp_path / "deck.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        output = run.stdout + run.stderr
        assert ("could not find a valid modelname" not in output) == found, output[-2000:]


def test_off_grid():
    with pytest.raises(DeviceError, match=r"W = 0.4225 um is off the 5 nm grid \(x.1b\)"):
        Mos("nfet_g5v0d10v5", 0.4225, 1.0)


def test_float_noise_is_snapped():
    assert Mos("nfet_g5v0d10v5", 0.1 + 0.32, 1.0).w == 0.42


def test_unknown_model_and_kit():
    with pytest.raises(DeviceError, match="model 'nfet_01v8' is unknown"):
        Mos("nfet_01v8", 1.0, 1.0)
    with pytest.raises(DeviceError, match="kit 'nokit' is unknown"):
        Mos("nfet_g5v0d10v5", 1.0, 1.0, kit="nokit")


@pytest.mark.parametrize("fingers", [0, -1, 1.5, True])
def test_bad_finger_count(fingers):
    with pytest.raises(DeviceError, match="fingers"):
        Mos("nfet_g5v0d10v5", 1.0, 1.0, fingers=fingers)


def test_nothing_is_written_on_an_error(tmp_path):
    with pytest.raises(DeviceError):
        MirrorTestCell("n", w=0.415).write(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_mim_unit_limits():
    from hadpix.device import MimCap
    with pytest.raises(DeviceError, match=r"W = 0.995 um is below the capm width 1.0 um \(capm.1\)"):
        MimCap("cap_mim_m3_1", 0.995, 2.0)
    assert MimCap("cap_mim_m3_1", 1.0, 2.0).w == 1.0
    with pytest.raises(DeviceError, match="off the 5 nm grid"):
        MimCap("cap_mim_m3_1", 3.5025, 3.5)
    with pytest.raises(DeviceError, match="kit 'nokit'"):
        MimCap("cap_mim_m3_1", 3.5, 3.5, kit="nokit")
    with pytest.raises(DeviceError, match="model 'cap_mim_m4_2' is unknown"):
        MimCap("cap_mim_m4_2", 3.5, 3.5)
    assert MimCap("cap_mim_m3_1", 3.5, 3.5).capacitance_ff() == pytest.approx(26.645)


# BAD INPUT FOUND BY PROBING THE GENERATOR
@pytest.mark.parametrize("width", ["2", float("nan"), float("inf"), None, True])
def test_width_must_be_a_finite_number(width):
    with pytest.raises(DeviceError, match=r"MX \(nfet_g5v0d10v5\): W = .* is not a finite number of micrometres"):
        Mos("nfet_g5v0d10v5", width, 1.0, name="MX")


def test_cell_with_a_garbled_width_writes_nothing(tmp_path):
    with pytest.raises(DeviceError, match="MUNIT .* W = nan is not a finite number"):
        MirrorTestCell("n", w=float("nan")).write(tmp_path)
    assert list(tmp_path.iterdir()) == []
