import pytest

from hadpix.cell import CellError
from hadpix.device import DeviceError, MimCap, Mos
from hadpix.pixel import sizes
from hadpix.pixel.design import NFET, from_sizes, mos
from hadpix.pixel.pixel import PORTS, Pixel
from hadpix.pixel.sizing import initial_design


# NETLIST
def test_netlist_equals_expected(cases):
    # the sizing's starting point, so that the case does not follow every new sizing
    assert Pixel(initial_design()).subckt() + "\n" == (cases / "pixel_initial.spice").read_text()


def test_devices_are_the_sizing_records():
    pixel = Pixel()
    records = {device.name: device for device in sizes.DEVICES.values()}
    used = set()
    for instance in pixel.netlist():
        target = instance.target
        if isinstance(target, Mos):
            assert target == records[target.name], instance.name
            used.add(target.name)
    assert used == set(records)

    capacitors = {instance.name: instance.target for instance in pixel.netlist() if isinstance(instance.target, MimCap)}
    assert (capacitors["C1"].w, capacitors["C1"].count) == (sizes.UNIT_UM, sizes.UNITS_C1)
    assert (capacitors["C2"].w, capacitors["C2"].count) == (sizes.UNIT_UM, 1)
    assert capacitors["CF"].w == sizes.CF_UM
    assert capacitors["CREFR"].w == sizes.CREFR_UM


def test_ports_and_probed_nets():
    text = Pixel().subckt()
    assert text.splitlines()[0] == ".subckt pixel " + " ".join(PORTS)
    nets = {net for instance in Pixel().netlist() for net in instance.nets}
    assert {"vp", "vsf", "vin", "vdiff", "on_out", "off_out", "rst"} <= nets


def test_no_ideal_element():
    for line in Pixel().subckt().splitlines()[1:-1]:
        assert line.startswith("X") and "sky130_fd_pr__" in line, line


# BAD CELLS WRITE NOTHING
class SparePortPixel(Pixel):
    @property
    def ports(self):
        return PORTS + ("SPARE",)


def test_missing_port_writes_nothing(tmp_path):
    with pytest.raises(CellError, match="port SPARE reaches no device"):
        SparePortPixel().write(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_unknown_model_is_refused():
    with pytest.raises(DeviceError, match="model 'nfet_03v3_nvt' is unknown"):
        initial_design().with_(mpull=Mos("nfet_03v3_nvt", 0.42, 0.5, 1, 1, "MPULL"))


def test_off_grid_sizes_write_nothing(tmp_path):
    with pytest.raises(DeviceError, match="off the 5 nm grid"):
        initial_design().with_(mpull=mos("MPULL", NFET, 0.4225, 0.5))
    with pytest.raises(DeviceError, match="off the 5 nm grid"):
        Pixel(from_sizes().with_(crefr_um=2.0025)).write(tmp_path)
    assert list(tmp_path.iterdir()) == []
