import os
import re
from pathlib import Path

import pytest

from stilt.netlist import MODELS, NetlistError, read_cdl, read_cell

CASES = Path(__file__).parent / "cases" / "netlist"
CELLS = Path(__file__).parent.parent / "cells"


def kit_cdl():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
    assert path.is_file(), f"{path} is missing"
    return path


def sizes(sub):
    return [(d.name, d.drain, d.gate, d.source, d.bulk, d.model, d.w, d.l, d.ng, d.m) for d in sub.devices]


# kit cells

def test_kit_inv_1():
    sub = read_cdl(kit_cdl(), "sg13g2_inv_1")
    assert sub.name == "sg13g2_inv_1"
    assert sub.ports == ["Y", "A", "VDD", "VSS"]
    assert sub.pininfo == {"Y": "O", "A": "I", "VDD": "B", "VSS": "B"}
    assert sizes(sub) == [
        ("MN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", 0.74, 0.13, 1, 1),
        ("MP0", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", 1.12, 0.13, 1, 1),
    ]
    assert [(d.polarity, d.thick) for d in sub.devices] == [("n", False), ("p", False)]
    assert sub.nets() == ["A", "VDD", "VSS", "Y"]


def test_kit_and2_1():
    sub = read_cdl(kit_cdl(), "sg13g2_and2_1")
    assert sub.ports == ["X", "A", "B", "VDD", "VSS"]
    assert sub.pininfo == {"X": "O", "A": "I", "B": "I", "VDD": "B", "VSS": "B"}
    assert sizes(sub) == [
        ("MN0", "net4", "A", "net2", "VSS", "sg13_lv_nmos", 0.64, 0.13, 1, 1),
        ("MN2", "X", "net4", "VSS", "VSS", "sg13_lv_nmos", 0.74, 0.13, 1, 1),
        ("MN1", "net2", "B", "VSS", "VSS", "sg13_lv_nmos", 0.64, 0.13, 1, 1),
        ("MP0", "net4", "B", "VDD", "VDD", "sg13_lv_pmos", 0.84, 0.13, 1, 1),
        ("MP2", "X", "net4", "VDD", "VDD", "sg13_lv_pmos", 1.12, 0.13, 1, 1),
        ("MP1", "net4", "A", "VDD", "VDD", "sg13_lv_pmos", 0.84, 0.13, 1, 1),
    ]
    assert sub.nets() == ["A", "B", "VDD", "VSS", "X", "net2", "net4"]


def test_kit_every_cell():
    # the antenna cell holds diodes, which this reader refuses
    path = kit_cdl()
    text = path.read_text()
    names = re.findall(r"^\.SUBCKT\s+(\S+)", text, re.MULTILINE)
    assert len(names) > 80
    devices = 0
    for name in names:
        if name == "sg13g2_antennanp":
            with pytest.raises(NetlistError, match="DD1"):
                read_cdl(path, name)
            continue
        sub = read_cdl(path, name)
        devices += len(sub.devices)
        assert all(device.model in MODELS for device in sub.devices)
    assert devices == len(re.findall(r"^M", text, re.MULTILINE))


# own cells and cases

def test_iso_and_x1():
    sub = read_cdl(CELLS / "iso_and_x1.cdl")
    assert sub.name == "iso_and_x1"
    assert sub.ports == ["A", "EN", "X", "VDD", "VSS"]
    assert sub.pininfo == {"A": "I", "EN": "I", "X": "O", "VDD": "B", "VSS": "B"}
    assert sizes(sub) == [
        ("MN0", "nx", "A", "net1", "VSS", "sg13_lv_nmos", 0.64, 0.13, 1, 1),
        ("MN1", "net1", "EN", "VSS", "VSS", "sg13_lv_nmos", 0.64, 0.13, 1, 1),
        ("MN2", "X", "nx", "VSS", "VSS", "sg13_lv_nmos", 0.74, 0.13, 1, 1),
        ("MP0", "nx", "EN", "VDD", "VDD", "sg13_lv_pmos", 0.84, 0.13, 1, 1),
        ("MP1", "nx", "A", "VDD", "VDD", "sg13_lv_pmos", 0.84, 0.13, 1, 1),
        ("MP2", "X", "nx", "VDD", "VDD", "sg13_lv_pmos", 1.12, 0.13, 1, 1),
    ]
    assert sub.nets() == ["A", "EN", "VDD", "VSS", "X", "net1", "nx"]


def test_continuation_suffixes_fingers():
    sub = read_cdl(CASES / "continuation.cdl")
    assert sub.name == "cont_cell"
    assert sub.ports == ["Y", "A", "VDD", "VSS"]
    assert sub.pininfo == {"Y": "O", "A": "I", "VDD": "B", "VSS": "B"}
    assert sizes(sub) == [
        ("MN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", 2.0, 0.13, 2, 1),
        ("MP0", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", 4.48, 0.13, 4, 2),
        ("mn1", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", 1.0, 0.45, 1, 1),
        ("MP1", "Y", "A", "VDD", "VDD", "sg13_hv_pmos", 1.5, 0.45, 1, 1),
    ]
    assert [d.line for d in sub.devices] == [10, 15, 16, 17]
    assert [(d.polarity, d.thick) for d in sub.devices] == [("n", False), ("p", False), ("n", True), ("p", True)]


def test_every_suffix():
    sub = read_cdl(CASES / "suffixes.cdl", "suffixes")
    assert len(sub.devices) == 11
    for device in sub.devices:
        assert (device.name, device.w, device.l) == (device.name, 1.0, 0.13)


def test_smallest_positive_values():
    device = read_cdl(CASES / "suffixes.cdl", "smallest").devices[0]
    assert (device.w, device.l, device.ng, device.m) == (1e-9, 1e-9, 1, 1)


def test_bare_metres_under_the_limit():
    # as SPICE reads them: 999 um is still taken, 1 mm is not (bare_at_limit)
    mn0, mp0 = read_cdl(CASES / "bare_metres.cdl").devices
    assert (mn0.w, mn0.l) == (999.0, 0.13)
    assert mp0.w == 1.12


def test_byte_order_mark_is_taken():
    with_mark = read_cdl(CASES / "bom.cdl")
    assert (with_mark.name, with_mark.line) == ("inv", 1)
    assert sizes(with_mark) == [
        ("MN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", 0.64, 0.13, 1, 1),
        ("MP0", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", 1.12, 0.13, 1, 1),
    ]


def test_pick_by_name():
    path = CASES / "two_cells.cdl"
    assert [d.model for d in read_cdl(path, "hv_inv").devices] == ["sg13_hv_nmos", "sg13_hv_pmos"]
    lv = read_cdl(path, "LV_INV")
    assert lv.name == "lv_inv"
    assert lv.nets() == ["A", "VDD", "VSS", "Y"]


# errors

ERRORS = [
    ("short_m_line", 4, "MN0 Y A VSS sg13_lv_nmos"),
    ("no_equals", 4, "'ng2'"),
    ("bad_number", 4, "w=7.4.0n"),
    ("bad_suffix", 4, "l=130nm"),
    ("zero_w", 4, "w=0"),
    ("negative_w", 4, "w=-740n"),
    ("zero_l", 4, "l=0u"),
    ("negative_l", 4, "l=-130n"),
    ("zero_ng", 4, "ng=0"),
    ("zero_m", 4, "m=0"),
    ("negative_m", 4, "m=-1"),
    ("fraction_ng", 4, "ng=1.5"),
    ("fraction_m", 4, "m=0.5"),
    ("resistor", 6, "R1 Y VSS 1k"),
    ("instance", 6, "X1 A Y VDD VSS"),
    ("missing_w", 4, "MN0 has no w"),
    ("missing_l", 4, "MN0 has no l"),
    ("unknown_model", 4, "sg13_mv_nmos"),
    ("missing_ends", 2, ".SUBCKT inv has no .ENDS"),
    ("ends_without_subckt", 8, ".ENDS without .SUBCKT"),
    ("duplicate_device", 6, "device MN0"),
    ("duplicate_device_case", 6, "device mn0"),
    ("pininfo_not_port", 3, "names Z"),
    ("port_without_pininfo", 2, "port VSS"),
    ("bad_direction", 3, "'A:Q'"),
    ("orphan_continuation", 1, "+ w=1u"),
    ("outside_subckt", 2, "MN9 Y A"),
    ("duplicate_subckt", 9, "subcircuit inv"),
    ("unknown_parameter", 4, "as=1p"),
    ("parameter_twice", 4, "w=1u"),
    ("pininfo_conflict", 4, "A both I and O"),
    ("ends_mismatch", 6, ".ENDS buf"),
    ("nested_subckt", 2, ".SUBCKT inv has no .ENDS"),
    ("duplicate_port", 2, "port A"),
    ("net_case", 5, "net vdd"),
    ("after_end", 8, "MN7 Y A"),
    ("pininfo_garbled", 3, "'Y'"),
    ("subckt_no_name", 2, ".SUBCKT without a name"),
    ("dot_card_inside", 6, ".PARAM wn=1u"),
    ("subckt_parameters", 2, "wn=1u"),
    ("bare_w", 4, "'w=0.64' on MN0 has no unit, so it reads as 0.64 m"),
    ("bare_l", 5, "'l=0.13' on MP0 has no unit, so it reads as 0.13 m"),
    ("bare_at_limit", 4, "'w=0.001' on MN0 has no unit"),
]


@pytest.mark.parametrize("case, line, text", ERRORS, ids=[case for case, _, _ in ERRORS])
def test_error(case, line, text):
    with pytest.raises(NetlistError) as caught:
        read_cdl(CASES / f"{case}.cdl")
    message = str(caught.value)
    assert f"{case}.cdl:{line}: " in message
    assert text in message


def test_every_error_case_is_listed():
    listed = {case for case, _, _ in ERRORS}
    passing = {"continuation", "suffixes", "two_cells", "no_subckt", "bare_metres", "bom"}
    assert {path.stem for path in CASES.glob("*.cdl")} == listed | passing


def test_missing_file():
    with pytest.raises(NetlistError, match=r"nothere\.cdl: no such file"):
        read_cdl(CASES / "nothere.cdl")


def test_unreadable_file(tmp_path):
    with pytest.raises(NetlistError, match=r"netlist: cannot read the file"):
        read_cdl(CASES)
    garbled = tmp_path / "garbled.cdl"
    garbled.write_bytes(b".SUBCKT inv Y A VDD VSS\n\xff\xfe\n.ENDS\n")
    with pytest.raises(NetlistError, match=r"garbled\.cdl: cannot read the file"):
        read_cdl(garbled)


def test_name_not_found():
    with pytest.raises(NetlistError, match=r"two_cells\.cdl: no subcircuit named 'buf'"):
        read_cdl(CASES / "two_cells.cdl", "buf")


def test_no_name_with_two_cells():
    with pytest.raises(NetlistError, match=r"two_cells\.cdl: holds 2 subcircuits \(lv_inv, hv_inv\)"):
        read_cdl(CASES / "two_cells.cdl")


def test_no_subckt():
    with pytest.raises(NetlistError, match=r"no_subckt\.cdl: no \.SUBCKT"):
        read_cdl(CASES / "no_subckt.cdl")


# a cell's own CDL, as the build and the LEF writer take it

CELL_ERRORS = [
    ("p07", "p07.cdl:2: subcircuit P07 is not spelled as its file p07.cdl"),
    ("beside", "beside.cdl:9: subcircuit helper beside beside"),
    ("twice", "twice.cdl:9: subcircuit twice is defined again (first at line 3)"),
    ("hash_port", "hash_port.cdl:2: port EN#1 of hash_port is not a pin name"),
    ("other_name", "other_name.cdl: no subcircuit named 'other_name'"),
]


@pytest.mark.parametrize("case, text", CELL_ERRORS, ids=[case for case, _ in CELL_ERRORS])
def test_cell_error(case, text):
    with pytest.raises(NetlistError, match=re.escape(f"{CASES / 'cell'}/{text}")):
        read_cell(CASES / "cell" / f"{case}.cdl")


def test_every_pin_character_is_taken():
    cell = read_cell(CASES / "cell" / "pin_names.cdl")
    assert cell.ports == ["Y", "a_1[0]", "b<2>.c!", "_D", "VDD", "VSS"]


def test_cell_of_the_library():
    assert read_cell(CELLS / "iso_and_x1.cdl") == read_cdl(CELLS / "iso_and_x1.cdl", "iso_and_x1")
