"""Layout rule measurement tests"""
import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "rules.py")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)

# substrate tie at the origin, 1 x 1 um
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1))]


def draw(folder, shapes, name="case.gds", cell="array"):
    """Write one cell of boxes, each (layer, (left, bottom, right, top) in um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (left, bottom, right, upper) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, upper))
    path = os.path.join(str(folder), name)
    layout.write(path)
    return path


def run(path, *extra):
    result = subprocess.run([sys.executable, SCRIPT, path, *extra], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def measure(folder, shapes):
    """Figures of a drawn case with a tie and N+ area that are 2 um apart at most."""
    result, figures = run(draw(folder, shapes))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return figures


def near_n_plus():
    return [(ACTIV, (2, 0, 3, 1))]


# LU.b tie distance
def test_farthest_point_not_nearest_edge(tmp_path):
    # N+ from 5 to 25 um beside the tie: near edge 4 um, far end 24 um
    figures = measure(tmp_path, TIE + [(ACTIV, (5, 0, 25, 1))])
    assert figures["lub_max_distance_um"] == pytest.approx(24.0, abs=0.01)


def test_diagonal_distance_is_euclidean(tmp_path):
    # far corner (20, 15) to the tie's corner (1, 1)
    figures = measure(tmp_path, TIE + [(ACTIV, (10, 10, 20, 15))])
    assert figures["lub_max_distance_um"] == pytest.approx(math.hypot(19, 14), abs=0.01)


def test_farthest_point_between_two_ties(tmp_path):
    # N+ bar between ties at both ends: its vertices lie 1 um from a tie, its middle 20 um
    far_tie = [(ACTIV, (41, 0, 42, 1)), (PSD, (41, 0, 42, 1))]
    figures = measure(tmp_path, TIE + far_tie + [(ACTIV, (2, 0, 40, 1))])
    assert figures["lub_max_distance_um"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_areas(tmp_path, order):
    near = (ACTIV, (3, 0, 13, 1))   # far end 12 um
    far = (ACTIV, (3, 3, 31, 4))    # far corner (31, 4): hypot(30, 3)
    figures = measure(tmp_path, TIE + [near, far][::order])
    assert figures["lub_max_distance_um"] == pytest.approx(math.hypot(30, 3), abs=0.01)


def test_n_plus_in_nwell_ignored(tmp_path):
    well_area = [(ACTIV, (60, 0, 70, 1)), (NWELL, (59, -1, 71, 2))]
    figures = measure(tmp_path, TIE + [(ACTIV, (3, 0, 8, 1))] + well_area)
    assert figures["lub_max_distance_um"] == pytest.approx(7.0, abs=0.01)


def test_tie_inside_nwell_is_no_tie(tmp_path):
    # the ntap-like p+ area in the well does not count, so the far tie sets the distance
    well_tie = [(ACTIV, (40, 0, 41, 1)), (PSD, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))]
    figures = measure(tmp_path, TIE + [(ACTIV, (30, 0, 38, 1))] + well_tie)
    assert figures["lub_max_distance_um"] == pytest.approx(37.0, abs=0.01)


# wide-metal spacing: a wide line and a neighbour beside it, facing across the gap
def beside(layer, width, length, gap, neighbour_width, neighbour_length):
    return [(layer, (0, 0, width, length)),
            (layer, (width + gap, 0, width + gap + neighbour_width, neighbour_length))]


def violations(folder, shapes):
    return measure(folder, TIE + near_n_plus() + shapes)["wide_space_violations"]


@pytest.mark.parametrize("layer, width, gap, count", [
    (METAL1, 0.5, 0.21, 1), (METAL1, 0.5, 0.23, 0),
    (METAL2, 0.5, 0.23, 1), (METAL2, 0.5, 0.25, 0),
    (METAL3, 0.5, 0.23, 1), (METAL5, 0.5, 0.25, 0),
])
def test_wide_line_spacing(tmp_path, layer, width, gap, count):
    assert violations(tmp_path, beside(layer, width, 5, gap, 0.2, 5)) == count


def test_narrow_lines_pass(tmp_path):
    # neither Metal1 line is wider than 0.3 um
    assert violations(tmp_path, beside(METAL1, 0.28, 5, 0.19, 0.28, 5)) == 0
    # 0.38 um on Metal2 is not wider than 0.39 um
    assert violations(tmp_path, beside(METAL2, 0.38, 5, 0.21, 0.2, 5)) == 0


def test_short_run_passes(tmp_path):
    assert violations(tmp_path, beside(METAL1, 0.5, 5, 0.19, 0.2, 0.9)) == 0
    assert violations(tmp_path, beside(METAL1, 0.5, 5, 0.19, 0.2, 1.1)) == 1


def test_two_wide_lines_count_once(tmp_path):
    assert violations(tmp_path, beside(METAL2, 0.5, 5, 0.2, 0.5, 5)) == 1


@pytest.mark.parametrize("layer", [METAL1, METAL2])
@pytest.mark.parametrize("gap, count", [(0.55, 1), (0.65, 0)])
def test_ten_micron_line(tmp_path, layer, gap, count):
    assert violations(tmp_path, beside(layer, 12, 20, gap, 0.5, 15)) == count
    # the same gap beside a line 9 um wide is legal
    assert violations(tmp_path, beside(layer, 9, 20, gap, 0.5, 15)) == 0


@pytest.mark.parametrize("gap, count", [(4.9, 1), (5.1, 0)])
def test_top_metal_two(tmp_path, gap, count):
    assert violations(tmp_path, beside(TOPMETAL2, 6, 60, gap, 2, 55)) == count


# inputs that must fail
def test_missing_file_fails(tmp_path):
    result, figures = run(os.path.join(str(tmp_path), "none.gds"))
    assert result.returncode != 0 and not figures


def test_garbled_file_fails(tmp_path):
    path = os.path.join(str(tmp_path), "garbled.gds")
    with open(path, "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    result, figures = run(path)
    assert result.returncode != 0 and not figures


def test_empty_file_fails(tmp_path):
    path = os.path.join(str(tmp_path), "empty.gds")
    open(path, "wb").close()
    result, figures = run(path)
    assert result.returncode != 0 and not figures


def test_missing_cell_fails(tmp_path):
    result, figures = run(draw(tmp_path, TIE + near_n_plus()), "--cell", "nocell")
    assert result.returncode != 0 and not figures


def test_no_n_plus_fails(tmp_path):
    result, figures = run(draw(tmp_path, TIE + [(METAL1, (0, 0, 1, 1))]))
    assert result.returncode != 0 and not figures


def test_n_plus_without_tie_fails(tmp_path):
    result, figures = run(draw(tmp_path, near_n_plus()))
    assert result.returncode != 0 and not figures


# port labels against the judged netlist
def labelled(folder, names):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")
    for layer, (left, bottom, right, upper) in TIE + near_n_plus():
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, upper))
    pins = layout.layer(8, 25)
    for index, name in enumerate(names):
        top.shapes(pins).insert(db.DText(name, 0.1 * index, 0.5))
    path = os.path.join(str(folder), "labelled.gds")
    layout.write(path)
    return path


def netlist(folder, ports):
    path = os.path.join(str(folder), "array.spice")
    with open(path, "w") as handle:
        handle.write("* extracted\n.subckt array " + " ".join(ports[:2]) + "\n+ " + " ".join(ports[2:]) + "\nX0 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n")
    return path


def test_ports_match_netlist(tmp_path):
    names = ["BL0", "BLB0", "WL0", "VDDA", "VSS"]
    result, figures = run(labelled(tmp_path, names), "--netlist", netlist(tmp_path, names))
    assert result.returncode == 0, result.stderr
    assert "5 port labels match" in result.stdout


def test_missing_port_label_fails(tmp_path):
    path = labelled(tmp_path, ["BL0", "BLB0", "WL0", "VDDA"])
    result, figures = run(path, "--netlist", netlist(tmp_path, ["BL0", "BLB0", "WL0", "VDDA", "VSS"]))
    assert result.returncode != 0
    assert "VSS" in result.stderr
    assert not figures


def test_netlist_without_the_cell_fails(tmp_path):
    path = os.path.join(str(tmp_path), "other.spice")
    with open(path, "w") as handle:
        handle.write(".subckt other A B\n.ends\n")
    result, figures = run(labelled(tmp_path, ["A", "B"]), "--netlist", path)
    assert result.returncode != 0
    assert not figures
