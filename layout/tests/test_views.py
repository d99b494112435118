import os
import re
import subprocess
import sys

import pytest

import klayout.db as klayout_db

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "layout", "lef.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import lef  # noqa: E402

SUBCIRCUIT = os.path.join(ROOT, "spice", "antq_core.spice")
STUB = os.path.join(ROOT, "views", "antq_core.v")
SYMBOL = os.path.join(ROOT, "xschem", "antq_core.sym")
ABSTRACT = os.path.join(ROOT, "build", "lef", "antq_core.lef")  # make lef

PORTS = ("rfin rfout res1 tap1 res2 tap2 iref fc0 fc1 fc2 fc3 bc0 bc1 bc2 bc3 bc4 den "
         "vdet_in vdet_out vdet_ref vdd vss").split()


def read(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path} is missing")
    with open(path) as text:
        return text.read()


# each view's ports in order, with their direction where the view gives one
def stub_ports(path):
    header = re.search(r"^module\s+antq_core\s*\((.*?)\);", read(path), re.M | re.S)
    assert header, f"{path} has no module antq_core"
    return re.findall(r"\b(input|output|inout)\s+wire\s+(\w+)", header[1])


def lef_pins_of(path, macro_name):
    macro = re.search(rf"^MACRO {macro_name}$(.*?)^END {macro_name}$", read(path), re.M | re.S)
    assert macro, f"{path} has no MACRO {macro_name}"
    return re.findall(r"^\s*PIN (\w+)\s+DIRECTION (\w+) ;", macro[1], re.M)


def lef_pins(path):
    return lef_pins_of(path, "antq_core")


def symbol_pins(path):
    return re.findall(r"^B 5 [-\d. ]+\{name=(\w+) ", read(path), re.M)


def test_subcircuit_ports_are_the_known_order():
    assert lef.subcircuit_ports(SUBCIRCUIT, "antq_core") == PORTS


def test_stub_has_the_subcircuit_ports():
    assert [name for _, name in stub_ports(STUB)] == PORTS


def test_symbol_has_the_subcircuit_ports():
    assert symbol_pins(SYMBOL) == PORTS


def test_built_lef_has_the_subcircuit_pins_and_the_stub_directions():
    pins = lef_pins(ABSTRACT)
    assert [name for name, _ in pins] == PORTS
    assert dict(pins) == {name: direction.upper() for direction, name in stub_ports(STUB)}


def test_missing_view_fails(tmp_path):
    for reader in (stub_ports, lef_pins, symbol_pins):
        with pytest.raises(FileNotFoundError):
            reader(str(tmp_path / "absent"))
    with pytest.raises(FileNotFoundError):
        lef.subcircuit_ports(str(tmp_path / "absent.spice"), "antq_core")


# the generator on a small block: two pins on Metal2 at its sides and a wire from one of them
def block_gds(path, labels):
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    metal, pin, label = (layout.layer(10, purpose) for purpose in (0, 2, 25))
    top.shapes(layout.layer(8, 0)).insert(klayout_db.Box(0, 0, 20000, 10000))
    for name, box in zip(labels, (klayout_db.Box(0, 4000, 400, 4400), klayout_db.Box(19600, 4000, 20000, 4400))):
        top.shapes(metal).insert(box)
        top.shapes(pin).insert(box)
        top.shapes(label).insert(klayout_db.Text(name, klayout_db.Trans(box.center().x, box.center().y)))
    top.shapes(metal).insert(klayout_db.Box(400, 4000, 19000, 4400))
    layout.write(str(path))


def generate(tmp_path, labels, ports):
    block_gds(tmp_path / "blk.gds", labels)
    (tmp_path / "blk.spice").write_text(f"* block\n.subckt blk {ports}\n.ends blk\n")
    return subprocess.run([sys.executable, SCRIPT, str(tmp_path / "blk.gds"), str(tmp_path / "blk.spice"),
                           str(tmp_path / "blk.lef")], capture_output=True, text=True)


def test_generator_writes_pins_and_closes_every_metal(tmp_path):
    result = generate(tmp_path, ("fc0", "den"), "fc0 den")
    assert result.returncode == 0, result.stderr
    assert [pin for pin, _ in lef_pins_of(tmp_path / "blk.lef", "blk")] == ["fc0", "den"]

    name, outline, pins, obstructions, _ = lef.abstract(str(tmp_path / "blk.gds"), str(tmp_path / "blk.spice"))
    assert (name, outline) == ("blk", klayout_db.Box(0, 0, 20000, 10000))
    assert [(pin, lef.METALS[index][1], box) for pin, index, box in pins] == [
        ("fc0", "Metal2", klayout_db.Box(0, 4000, 400, 4400)), ("den", "Metal2", klayout_db.Box(19600, 4000, 20000, 4400))]

    # Metal2 closed but for the pins and one spacing around them, where only the wire is obstructed
    metal2 = obstructions[1]
    pin_boxes = klayout_db.Region([box for _, _, box in pins])
    ring = (pin_boxes.sized(210) & klayout_db.Region(outline)) - pin_boxes
    wire = klayout_db.Region(klayout_db.Box(400, 4000, 19000, 4400))
    assert (metal2 & pin_boxes).is_empty()
    assert ((ring & metal2) ^ (ring & wire)).is_empty()
    assert (klayout_db.Region(outline) - ring - pin_boxes - metal2).is_empty()
    for index, region in obstructions.items():
        if index != 1:
            assert (klayout_db.Region(outline) - region).is_empty()


def test_generator_refuses_a_port_without_a_pin(tmp_path):
    result = generate(tmp_path, ("fc0",), "fc0 den")
    assert result.returncode != 0
    assert "ports without a pin in the layout: den" in result.stderr
    assert not (tmp_path / "blk.lef").exists()


def test_generator_refuses_a_pin_that_is_no_port(tmp_path):
    result = generate(tmp_path, ("fc0", "den"), "fc0")
    assert result.returncode != 0
    assert "no port" in result.stderr


def test_generator_refuses_a_missing_gds(tmp_path):
    (tmp_path / "blk.spice").write_text("* block\n.subckt blk fc0\n.ends blk\n")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.gds"), str(tmp_path / "blk.spice"),
                             str(tmp_path / "blk.lef")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "blk.lef").exists()
