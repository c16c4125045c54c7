# SPICE view tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import spice_view  # noqa: E402

SMALL_PORTS = "CLK A B0 B1 Q Y0 Y1 VDD VSS".split()
SEQUENCER_PORTS = (
    "CLK EN WE SPEED SLEEP RST_N A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 DONE RWLOFF PWR_OK "
    "ROW0 ROW1 ROW2 ROW3 CSEL DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 PRE_N WLEN RWLEN WREN RD SPD "
    "HDR CLAMP RCLAMP ISO READY VDD VSS"
).split()


@pytest.fixture(scope="module")
def cells():
    print("reading the kit's cell pins")
    return spice_view.read_cell_pins(spice_view.kit_cells_path())


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_small_netlist_converts_exactly(cells):
    print("converting seq_small.v")
    lines = spice_view.convert(case("seq_small.v"), cells, "small", SMALL_PORTS, source="seq_small.v")
    assert lines == case("seq_small.sp").splitlines()


def test_kit_pin_order_is_used(cells):
    print("checking the flop's pin order")
    lines = spice_view.convert(case("seq_small.v"), cells, "small", SMALL_PORTS)
    flop = [line for line in lines if line.endswith("sg13g2_dfrbpq_1")]
    assert flop == ["X_2_ Q CLK _0_ tie VDD VSS sg13g2_dfrbpq_1"]


def test_port_order_follows_the_list(cells):
    print("checking the port order")
    reordered = ["Y1", "Y0", "Q", "B1", "B0", "A", "CLK", "VSS", "VDD"]
    lines = spice_view.convert(case("seq_small.v"), cells, "small", reordered)
    assert lines[3] == ".subckt small Y1 Y0 Q B1 B0 A CLK VSS VDD"


def test_port_order_defaults_to_the_header(cells):
    print("checking the default port order")
    lines = spice_view.convert(case("seq_small.v"), cells, "small")
    assert lines[3] == ".subckt small B0 B1 CLK A Q Y0 Y1 VDD VSS"


@pytest.mark.parametrize("ports", [
    SMALL_PORTS[:-3] + ["VDD", "VSS"],
    SMALL_PORTS + ["EXTRA"],
    SMALL_PORTS[:-2] + ["VDD"],
    ["CLK", "CLK"] + SMALL_PORTS[2:],
])
def test_wrong_port_list_fails(cells, ports):
    print("checking a wrong port list:", ports)
    with pytest.raises(spice_view.ViewError):
        spice_view.convert(case("seq_small.v"), cells, "small", ports)


@pytest.mark.parametrize("name", ["seq_bad_pins.v", "seq_extra_pin.v", "seq_unknown_cell.v"])
def test_bad_cell_fails(cells, name):
    print("checking that", name, "fails")
    with pytest.raises(spice_view.ViewError):
        spice_view.convert(case(name), cells, "small")


def test_garbled_netlist_fails(cells):
    print("checking a truncated netlist")
    text = case("seq_small.v")
    with pytest.raises((spice_view.ViewError, IndexError, ValueError)):
        spice_view.convert(text[: len(text) // 2], cells, "small")


def test_missing_module_fails(cells):
    print("checking a missing top module")
    with pytest.raises(spice_view.ViewError):
        spice_view.convert(case("seq_small.v"), cells, "sequencer")


def test_command_exits_non_zero(tmp_path):
    print("running the command on a netlist with an unknown cell")
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "scripts", "spice_view.py"),
         os.path.join(CASES, "seq_unknown_cell.v"), "--top", "small", "-o", str(tmp_path / "out.sp")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.sp").exists()


def test_command_fails_on_missing_input(tmp_path):
    print("running the command on a missing netlist")
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "scripts", "spice_view.py"),
         str(tmp_path / "absent.v"), "-o", str(tmp_path / "out.sp")],
        capture_output=True, text=True)
    assert result.returncode != 0


def test_built_sequencer_view(tmp_path):
    print("building the sequencer and checking its subcircuit line")
    result = subprocess.run([os.path.join(ROOT, "scripts", "build_sequencer.sh"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    with open(tmp_path / "sequencer.sp") as handle:
        lines = handle.read().splitlines()
    assert lines[0].startswith("*") and "Generated" in lines[1]
    assert lines[3] == ".subckt sequencer " + " ".join(SEQUENCER_PORTS)
    assert lines[-1] == ".ends sequencer"
    assert any(line.endswith("sg13g2_tiehi") or line.endswith("sg13g2_tielo") for line in lines)
