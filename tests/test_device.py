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
    assert Mos("nfet_g5v0d10v5", 1.0, 20.2).l == 20.2
    with pytest.raises(DeviceError, match="L = 20.205.*l_max"):
        Mos("nfet_g5v0d10v5", 1.0, 20.205)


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
