import dataclasses
import math
import re

import klayout.db as db
import pytest

from blade import lef, library, netlist, sizes
from blade.errors import BladeError
from conftest import ROOT

INV_X1 = library.spec("INV_X1")

# the end node of a strip, beside a gate as wide as its contacts: Cnt.f, Cnt.a and Cnt.c in um
DRAIN_LENGTH = 0.11 + 0.16 + 0.07


def antenna(text):
    """{pin: {keyword: the rest of its line}} of the antenna lines in a LEF macro."""
    found = {}
    for name, body in re.findall(r"(?ms)^  PIN (\S+)\n(.*?)^  END \1", text):
        found[name] = {match[1]: match[2] for match in re.finditer(r"(?m)^\s*(ANTENNA\S+) (.*?) ;$", body)}
    return found


def value(line):
    number, layer = re.fullmatch(r"(\S+) LAYER (\S+)", line).groups()
    assert layer == "Metal1", line
    return float(number)


# HAND-DRAWN CELL

PINS = [("A", db.Box(110, 2380, 400, 3200)), ("Y", db.Box(940, 550, 1305, 4450)),
        ("VDD", db.Box(0, 4820, 1440, 5260)), ("VSS", db.Box(0, -220, 1440, 220))]

# one NMOS: source contact under the stray Metal1, gate x 0.70 to 0.83, drain 0.47 long under Y
DIFFUSION = 0.47 * 0.74


def gds_with(tmp_path, labels, activ=True):
    layout = db.Layout()
    cell = layout.create_cell("INV_X1")
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 1440, 5040))
    for text, box in labels:
        for datatype in (0, 2):
            cell.shapes(layout.layer(8, datatype)).insert(box)
        cell.shapes(layout.layer(8, 25)).insert(db.Text(text, db.Trans(box.center().x, box.center().y)))
    cell.shapes(layout.layer(8, 0)).insert(db.Box(430, 220, 590, 1150))
    if activ:
        cell.shapes(layout.layer(1, 0)).insert(db.Box(380, 600, 1300, 1340))
        cell.shapes(layout.layer(5, 0)).insert(db.Box(700, 420, 830, 1520))
        for left in (430, 1050):
            cell.shapes(layout.layer(6, 0)).insert(db.Box(left, 700, left + 160, 860))
    path = tmp_path / "INV_X1.gds"
    layout.write(str(path))
    return path


def devices(gate="A", **changes):
    """The inverter's two devices, with changes made to MN."""
    first = netlist.Device("MN", "Y", gate, "VSS", "VSS", netlist.NMOS, 0.74, 0.13)
    return [dataclasses.replace(first, **changes), netlist.Device("MP", "Y", gate, "VDD", "VDD", netlist.PMOS, 1.12, 0.13)]


def test_lef_follows_the_schematic_port_order(tmp_path):
    text = lef.abstract(INV_X1, gds_with(tmp_path, reversed(PINS)), devices(), "test")
    assert re.findall(r"^  PIN (\S+)", text, re.M) == ["A", "Y", "VDD", "VSS"]
    assert "SIZE 1.44 BY 5.04 ;" in text
    assert "RECT 0.43 0.22 0.59 1.15 ;" in text.split("  OBS")[1]


def test_hand_drawn_drain_counts_outside_the_gate_only(tmp_path):
    found = antenna(lef.abstract(INV_X1, gds_with(tmp_path, PINS), devices(), "test"))
    assert value(found["Y"]["ANTENNADIFFAREA"]) == pytest.approx(DIFFUSION, abs=1e-4)
    assert value(found["A"]["ANTENNAGATEAREA"]) == pytest.approx(0.74 * 0.13 + 1.12 * 0.13, abs=1e-4)
    assert found["VDD"] == found["VSS"] == {}


def test_lef_refuses_a_missing_pin(tmp_path):
    with pytest.raises(BladeError, match="no pin shape for Y"):
        lef.abstract(INV_X1, gds_with(tmp_path, [pin for pin in PINS if pin[0] != "Y"]), devices(), "test")


def test_lef_refuses_a_stray_pin(tmp_path):
    with pytest.raises(BladeError, match="pins that INV_X1 lacks: B"):
        lef.abstract(INV_X1, gds_with(tmp_path, PINS + [("B", db.Box(600, 3400, 800, 4000))]), devices(), "test")


def test_lef_refuses_a_garbled_gds(tmp_path):
    path = tmp_path / "INV_X1.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(BladeError, match="not a readable layout"):
        lef.abstract(INV_X1, path, devices(), "test")


# ANTENNA DATA OF THE BUILT CELLS

def test_inverter_antenna_data_match_a_hand_sum():
    gds = ROOT / "build" / "views" / "INV_X1" / "INV_X1.gds"
    assert gds.is_file(), f"{gds} is missing: run make first"
    cell_sizes = sizes.read(ROOT / "cells" / "INV_X1" / "sizes.yaml", INV_X1)
    gate = sum(device["w"] * device["l"] for device in cell_sizes["devices"].values())
    drain = sum(device["w"] for device in cell_sizes["devices"].values()) * DRAIN_LENGTH

    found = antenna(lef.abstract(INV_X1, gds, netlist.devices(INV_X1, cell_sizes), "test"))
    assert found["A"]["ANTENNAMODEL"] == "OXIDE1"
    assert value(found["A"]["ANTENNAGATEAREA"]) == pytest.approx(gate, abs=1e-4)
    assert "ANTENNADIFFAREA" not in found["A"]
    assert value(found["Y"]["ANTENNADIFFAREA"]) == pytest.approx(drain, abs=1e-4)
    assert "ANTENNAGATEAREA" not in found["Y"]
    assert found["VDD"] == found["VSS"] == {}


@pytest.mark.parametrize("cell, keeper", [("DOM_OR4", "MKP1"), ("DOM_OR4_STD", "MKP")])
def test_domino_output_lists_its_diffusion_and_the_keeper_gates(cell, keeper):
    cdl = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    gates = re.findall(r"(?m)^(M\S+) \S+ Y \S+ \S+ \S+ W=(\S+)u L=(\S+)u$", cdl)
    assert sorted(name for name, _, _ in gates) == sorted(["MKN", keeper])

    found = antenna((ROOT / "cells" / cell / f"{cell}.lef").read_text())
    assert value(found["Y"]["ANTENNAGATEAREA"]) == pytest.approx(sum(float(w) * float(l) for _, w, l in gates), abs=1e-4)
    assert value(found["Y"]["ANTENNADIFFAREA"]) > 0
    assert found["VDD"] == found["VSS"] == {}


# STOPS

def test_pin_with_no_devices_fails(tmp_path):
    with pytest.raises(BladeError, match="pin A of INV_X1 reaches no gate in the schematic and no diffusion"):
        lef.abstract(INV_X1, gds_with(tmp_path, PINS), devices(gate="B"), "test")


def test_output_with_no_drawn_diffusion_fails(tmp_path):
    with pytest.raises(BladeError, match="output Y of INV_X1 has no drawn source or drain diffusion"):
        lef.abstract(INV_X1, gds_with(tmp_path, PINS, activ=False), devices(), "test")


@pytest.mark.parametrize("changes", [{"w": "wide"}, {"w": 0.0}, {"l": -0.13}, {"w": math.nan}, {"l": None}, {"w": True},
                                     {"gate": ""}, {"gate": None}, {"model": "sg13_hv_nmos"}])
def test_garbled_device_fails(tmp_path, changes):
    with pytest.raises(BladeError, match="MN"):
        lef.abstract(INV_X1, gds_with(tmp_path, PINS), devices(**changes), "test")


def test_device_list_of_other_things_fails(tmp_path):
    with pytest.raises(BladeError, match="gate area is unknown"):
        lef.abstract(INV_X1, gds_with(tmp_path, PINS), [("MN", "Y", "A", "VSS", 0.74, 0.13)], "test")


def test_smallest_device_passes():
    assert lef.gate_areas(devices(w=0.15, l=0.13))["A"] == pytest.approx(0.15 * 0.13 + 1.12 * 0.13)
