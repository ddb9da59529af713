import re

import pytest

from olotiler import LayoutError
from olotiler.arrays import mirror, pair, ringed
from olotiler.capacitors import mim_array
from olotiler.resistors import rl_bank
from olotiler.netlist import cdl, spice, write_spice


def ringed_mirror(kit, layout):
    array = mirror(kit, layout, "nmos", 4.0, 4.0, [4])
    nets = {port: port for port in array.ports}
    nets.update(S="VSS", B="VSS")
    return ringed(kit, layout, "mirror_n4", [(array, nets, ["S"])])


def ringed_pair(kit, layout):
    array = pair(kit, layout, "nmos", 2.0, 0.5, 4)
    nets = {"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "S", "B": "VSS"}
    return ringed(kit, layout, "pair_n4", [(array, nets, [])])


CELLS = {
    "mirror": lambda kit, layout: mirror(kit, layout, "nmos", 4.0, 4.0, [4]),
    "pair": lambda kit, layout: pair(kit, layout, "nmos", 2.0, 0.5, 4),
    "ringed_mirror": ringed_mirror,
    "ringed_pair": ringed_pair,
    "rl_bank": lambda kit, layout: rl_bank(kit, layout, 1.0, 2.0, [(2, 1), (1, 2)]),
    "mim_array": lambda kit, layout: mim_array(kit, layout, 5.0, 5.0, 1, 2),
}
LETTERS = {"mirror": "M", "pair": "M", "ringed_mirror": "M", "ringed_pair": "M", "rl_bank": "R", "mim_array": "C"}
TERMINALS = {"M": 4, "R": 3, "C": 2}


def parse(text):
    """subckt lines, device records and instance lines, in file order"""
    blocks, devices, instances = [], [], []
    for line in text.splitlines():
        if line.startswith((".subckt", ".ends")):
            blocks.append(line)
        elif line[:1] in ("X", "M", "R", "C"):
            fields = line.split()
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            if not sizes:
                instances.append(line)
                continue
            names = [field for field in fields if "=" not in field]
            devices.append((line[0], names[0][1:], tuple(names[1:-1]), names[-1], sizes))
    return blocks, devices, instances


@pytest.fixture(params=sorted(CELLS))
def case(request):
    return request.param


@pytest.fixture
def cell(case, kit, layout):
    return CELLS[case](kit, layout)


def test_both_forms_list_the_same_devices(cell):
    spice_blocks, spice_devices, spice_instances = parse(spice(cell))
    cdl_blocks, cdl_devices, cdl_instances = parse(cdl(cell))
    assert cdl_blocks == spice_blocks
    assert cdl_instances == spice_instances
    assert len(cdl_devices) == len(spice_devices) > 0
    for (_, *spice_record), (_, *cdl_record) in zip(spice_devices, cdl_devices):
        assert cdl_record == spice_record


def test_cdl_letters_follow_the_device(case, cell):
    _, devices, instances = parse(cdl(cell))
    letter = LETTERS[case]
    assert {first for first, *_ in devices} == {letter}
    assert all(len(nets) == TERMINALS[letter] for _, _, nets, _, _ in devices)
    assert all(line.startswith("X") for line in instances)
    assert not re.search(r"\bm\s*=", cdl(cell), re.I)


def test_cdl_sizes_are_total_width(kit, layout):
    cell = pair(kit, layout, "nmos", 2.0, 0.5, 4)
    lines = cdl(cell).splitlines()
    assert "MMA DA GA S B sg13_lv_nmos w=8u l=0.5u ng=4" in lines
    assert f".subckt {cell.name} DA DB GA GB S B" in lines


def test_ringed_cell_keeps_its_ports(kit, layout):
    cell = ringed_mirror(kit, layout)
    assert re.search(r"^\.subckt mirror_n4 (.*)$", cdl(cell), re.M).group(1) == "IN OUT1 VSS"


def test_written_forms_match_their_text(cell, tmp_path):
    write_spice(cell, tmp_path / "default.spice")
    write_spice(cell, tmp_path / "named.spice", form="spice")
    write_spice(cell, tmp_path / "named.cdl", form="cdl")
    assert (tmp_path / "default.spice").read_text() == spice(cell)
    assert (tmp_path / "named.spice").read_text() == spice(cell)
    assert (tmp_path / "named.cdl").read_text() == cdl(cell)


@pytest.mark.parametrize("form", ["spice", "cdl"])
def test_failed_write_leaves_no_file(kit, layout, tmp_path, form):
    cell = pair(kit, layout, "nmos", 2.0, 0.5, 4)
    cell.ports = ["DA", "DA", "GA", "GB", "S", "B"]
    path = tmp_path / f"pair.{form}"
    with pytest.raises(LayoutError, match="twice"):
        write_spice(cell, path, form=form)
    assert not path.exists()
    assert list(tmp_path.iterdir()) == []


def test_unknown_form_is_refused(kit, layout, tmp_path):
    cell = pair(kit, layout, "nmos", 2.0, 0.5, 4)
    path = tmp_path / "pair.net"
    with pytest.raises(LayoutError, match="verilog"):
        write_spice(cell, path, form="verilog")
    assert not path.exists()


def test_cdl_lines_of_passives(kit, layout):
    bank = cdl(rl_bank(kit, layout, 1.0, 2.0, [(2, 1), (1, 1)], name="bank")).splitlines()
    assert "RR0_0_0 OUT n0_0_1 B rppd w=1u l=2u b=0" in bank
    capacitors = cdl(mim_array(kit, layout, 5.0, 5.0, 1, 2, name="caps")).splitlines()
    assert "CC0_1 PLUS MINUS cap_cmim w=5u l=5u" in capacitors
