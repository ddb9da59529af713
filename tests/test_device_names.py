import pytest

from olotiler import LayoutError
from olotiler.capacitors import mim_array
from olotiler.resistors import resistor_string, rl_bank
from olotiler.transistors import stack, transistor


def names(cell):
    return [(device.name, device.dummy) for device in cell.devices]


def test_transistor_takes_the_device_name(kit, layout):
    cell = transistor(kit, layout, "nmos", 2.0, 0.13, 4, dummy="B", device="MN")
    assert names(cell) == [("MN", False), ("MN_DL", True), ("MN_DR", True)]


def test_transistor_names_by_default(kit, layout):
    assert [name for name, _ in names(transistor(kit, layout, "nmos", 2.0, 0.13, 4))] == ["M", "MDL", "MDR"]


def test_one_size_under_two_names_draws_two_cells(kit, layout):
    first = transistor(kit, layout, "nmos", 2.0, 0.13, 4, device="MA")
    second = transistor(kit, layout, "nmos", 2.0, 0.13, 4, device="MB")
    assert first.name != second.name


@pytest.mark.parametrize("device", ["1M", "M N", "M.1", "", 5])
def test_transistor_refuses_a_garbled_name(kit, layout, device):
    with pytest.raises(LayoutError, match=r"^device = .* must be a device name"):
        transistor(kit, layout, "nmos", 2.0, 0.13, 4, device=device)


def test_stack_takes_both_names(kit, layout):
    cell = stack(kit, layout, "nmos", (2.25, 0.13, 4), (2.0, 0.13, 2), dummy="B", devices=("M1", "MC"))
    assert names(cell) == [("M1", False), ("MC", False), ("M1_DL", True), ("MC_DR", True)]


@pytest.mark.parametrize("devices, text", [
    (("M1", "M1"), "names both devices M1"),
    ("M1", "must name the lower and the upper device"),
    (("M1",), "must name the lower and the upper device"),
    (("M1", "M C"), r"devices\[1\]"),
])
def test_stack_refuses_garbled_names(kit, layout, devices, text):
    with pytest.raises(LayoutError, match=text):
        stack(kit, layout, "nmos", (2.25, 0.13, 4), (2.0, 0.13, 2), devices=devices)


def test_string_of_one_segment_takes_the_bare_name(kit, layout):
    cell = resistor_string(kit, layout, 2.0, 8.0, 1, device="RD")
    assert names(cell) == [("RD", False), ("RD_DL", True), ("RD_DR", True)]


def test_string_numbers_its_segments_from_plus(kit, layout):
    cell = resistor_string(kit, layout, 2.0, 4.0, 3, parallel=2, device="RX")
    first = next(device for device in cell.devices if device.name == "RX_1_0")
    last = next(device for device in cell.devices if device.name == "RX_1_2")
    assert first.nets["plus"] == "PLUS" and last.nets["minus"] == "MINUS"
    assert len([device for device in cell.devices if not device.dummy]) == 6


def test_bank_numbers_each_branch_from_its_port(kit, layout):
    cell = rl_bank(kit, layout, 2.0, 2.4, [(3, 1), (2, 2)], devices=("RF", "RS"))
    by_name = {device.name: device for device in cell.devices}
    assert set(by_name["RF_0_0"].nets.values()) >= {"FIX"}
    assert set(by_name["RF_0_2"].nets.values()) >= {"OUT"}
    assert set(by_name["RS_1_0"].nets.values()) >= {"SW1"}
    assert by_name["RL_DL"].dummy and by_name["RL_DR"].dummy


@pytest.mark.parametrize("devices, text", [
    (("RF",), "must name each of the 2 branches"),
    (("RF", "RF"), "names two branches RF"),
    (("RF", "2R"), r"devices\[1\]"),
])
def test_bank_refuses_garbled_names(kit, layout, devices, text):
    with pytest.raises(LayoutError, match=text):
        rl_bank(kit, layout, 2.0, 2.4, [(3, 1), (2, 2)], devices=devices)


def test_mim_array_takes_the_device_name(kit, layout):
    cell = mim_array(kit, layout, 10.0, 10.0, 1, 2, device="CN")
    assert [name for name, _ in names(cell)] == ["CN_0_0", "CN_0_1"]
