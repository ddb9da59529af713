import json

import pytest

import blocks
import sizing
from olotiler.compare import compare, flatten, join, pin_nets, read
from olotiler.netlist import spice


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("blocks")
    blocks.build(out)
    return out


@pytest.fixture(scope="module")
def placed(built):
    ports = json.loads((built / "join.json").read_text())
    parts = [((built / f"{name}.spice").read_text(), name, nets) for name, nets in ports.items()]
    return join(parts), pin_nets(parts)


def listed(kit, mos=sizing.MOS, resistors=sizing.RESISTORS, mims=sizing.MIMS):
    return flatten(read(spice(sizing.schematic(kit, mos, resistors, mims))), "lna")


def test_every_block_and_array_is_built(built):
    names = sorted(path.stem for path in built.glob("*.gds"))
    assert names == sorted(blocks.BLOCKS)
    assert sorted(json.loads((built / "join.json").read_text())) == sorted(blocks.BLOCKS)


def test_blocks_hold_the_device_list(kit, placed):
    devices, pins = placed
    assert compare(devices, listed(kit), pins) == []


def test_every_extra_device_is_a_dummy(kit, placed):
    devices, _ = placed
    names = {device.name for device in listed(kit)}
    extra = [device.name for device in devices if device.name not in names]
    assert extra and all(name.endswith(("_DL", "_DR")) for name in extra)


def changed(table, name, index, value):
    copy = dict(table)
    entry = list(copy[name])
    entry[index] = value
    copy[name] = tuple(entry)
    return copy


@pytest.mark.parametrize("tables, device", [
    ({"mos": changed(sizing.MOS, "M1", 3, 18)}, "M1"),
    ({"mos": changed(sizing.MOS, "MP", 1, 2.5)}, "MP"),
    ({"resistors": changed(sizing.RESISTORS, "RD", 1, 7.5)}, "RD"),
    ({"mims": changed(sizing.MIMS, "CG", 0, 9.0)}, "CG_0_0"),
])
def test_a_changed_size_fails(kit, placed, tables, device):
    devices, pins = placed
    differences = compare(devices, listed(kit, **tables), pins)
    assert any(line.startswith(f"{device}:") for line in differences)


@pytest.mark.parametrize("table, name", [("mos", "MNB3"), ("resistors", "RA"), ("mims", "CL2")])
def test_a_dropped_device_fails(kit, placed, table, name):
    devices, pins = placed
    shorter = {key: value for key, value in getattr(sizing, table.upper()).items() if key != name}
    assert compare(devices, listed(kit, **{table: shorter}), pins)


def test_two_swapped_nets_fail(kit, placed):
    devices, pins = placed
    kind, finger, length, fingers, drain, gate, source, bulk = sizing.MOS["MC"]
    swapped = dict(sizing.MOS, MC=(kind, finger, length, fingers, gate, drain, source, bulk))
    differences = compare(devices, listed(kit, mos=swapped), pins)
    assert any(line.startswith("MC:") for line in differences)


def test_swapped_nets_between_two_devices_fail(kit, placed):
    devices, pins = placed
    mos = dict(sizing.MOS)
    mos["MN"] = mos["MN"][:5] + ("GP",) + mos["MN"][6:]
    mos["MP"] = mos["MP"][:5] + ("GN",) + mos["MP"][6:]
    assert compare(devices, listed(kit, mos=mos), pins)


def test_inverter_rows_keep_to_their_finger_counts(kit, layout):
    cell = blocks.inverter(kit, layout)
    for instance, most in (("N", 30), ("P", 50)):
        ringed = next(placed for placed in cell.instances if placed.name == instance).cell
        device = ringed.instances[0].cell
        assert all(len(row.fingers) - 2 <= most for row in device.marks["rows"])
