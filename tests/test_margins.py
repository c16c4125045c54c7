"""Margin extraction tests"""
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import margins  # noqa: E402


def step_inverter(sweep, trip, supply=1.0):
    return [supply if x < trip else 0.0 for x in sweep]


def ramp_inverter(sweep, start, stop, supply=1.0):
    out = []
    for x in sweep:
        share = min(max((x - start) / (stop - start), 0.0), 1.0)
        out.append(supply * (1 - share))
    return out


SWEEP = [i / 1000 for i in range(1001)]


def run_post(mode, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "margins.py"), mode],
                          capture_output=True, text=True, env=environment)


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# butterfly

def test_ideal_inverters_give_unequal_lobes():
    print("butterfly of step inverters tripping at 0.4 V and 0.6 V")
    upper, lower = margins.lobes(SWEEP, step_inverter(SWEEP, 0.4), SWEEP, step_inverter(SWEEP, 0.6))
    assert upper == pytest.approx(0.4, abs=0.003)
    assert lower == pytest.approx(0.6, abs=0.003)


def test_swapped_halves_swap_lobes():
    print("same butterfly with the halfcells exchanged")
    upper, lower = margins.lobes(SWEEP, step_inverter(SWEEP, 0.6), SWEEP, step_inverter(SWEEP, 0.4))
    assert upper == pytest.approx(0.6, abs=0.003)
    assert lower == pytest.approx(0.4, abs=0.003)
    assert margins.butterfly_snm(SWEEP, step_inverter(SWEEP, 0.6), step_inverter(SWEEP, 0.4)) \
        == pytest.approx(0.4, abs=0.003)


def test_ramp_inverters_give_hand_square():
    # Gain -2 from 0.25 V to 0.75 V. The square's corners sit where both
    # rails end, so its side is 0.25 V (its diagonal would read 0.354 V).
    print("butterfly of ramp inverters with gain -2")
    curve = ramp_inverter(SWEEP, 0.25, 0.75)
    assert margins.butterfly_snm(SWEEP, curve, curve) == pytest.approx(0.25, abs=0.002)


def test_monostable_butterfly_reads_zero():
    print("butterfly with one inverter pinned at 0.8 V has no second lobe")
    pinned = [0.8 for _ in SWEEP]
    assert margins.butterfly_snm(SWEEP, step_inverter(SWEEP, 0.5), pinned) == pytest.approx(0, abs=0.001)


def test_non_monotonic_curve_fails():
    print("a curve that doubles back is refused")
    sweep = [0.0, 0.1, 0.2, 0.3]
    with pytest.raises(margins.MarginError):
        margins.diagonal_coordinates(sweep, [1.0, 1.0, 1.3, 0.0])


# write trip

LEVELS = [-0.2 + i * 0.03 for i in range(41)]
INPUTS = [i * 0.05 for i in range(21)]


def folded_loop(trip, gain=1.0):
    """Broken-loop grid of a cell whose S-curve folds at the bitline level trip."""
    def output(x, level):
        if x < 0.25:
            return x + 0.05
        return x + gain * (level - trip) - 20 * (x - 0.75) ** 2
    return [[output(x, level) for x in INPUTS] for level in LEVELS]


def test_write_trip_found():
    print("cell storing 1 flips when the bitline passes 0.35 V")
    assert margins.write_trip(INPUTS, LEVELS, folded_loop(0.35)) == pytest.approx(0.35, abs=0.002)
    assert margins.write_trip(INPUTS, LEVELS, folded_loop(0.62)) == pytest.approx(0.62, abs=0.002)


def shaped_loop(trip, fold, shape):
    """Broken-loop grid whose S-curve folds at loop input fold and bitline level trip."""
    def output(x, level):
        if x < 0.25:
            return x + 0.05
        return x + shape(level - trip) - 20 * (x - fold) ** 2
    return [[output(x, level) for x in INPUTS] for level in LEVELS]


def test_write_trip_between_grid_points():
    # The fold sits half an input step from the nearest point, where the
    # least point alone would read 12.5 mV high, and between two levels.
    print("fold at 0.775 V loop input and 0.4137 V bitline, both off the grid")
    grid = shaped_loop(0.4137, 0.775, lambda delta: delta)
    assert margins.write_trip(INPUTS, LEVELS, grid) == pytest.approx(0.4137, abs=0.0005)


@pytest.mark.parametrize("trip", [0.3551, 0.4137, 0.6249])
def test_write_trip_on_steep_transfer(trip):
    # The stored node follows a tanh of the bitline level, 50 mV wide,
    # as the cell's own open loop does near its trip.
    print(f"tanh transfer folding at {trip} V, off the grid in both directions")
    grid = shaped_loop(trip, 0.7715, lambda delta: 0.3 * math.tanh(delta / 0.05))
    assert margins.write_trip(INPUTS, LEVELS, grid) == pytest.approx(trip, abs=0.0005)


def test_vertex_of_known_parabola():
    print("parabola with its least value 0.2 at 1.3, sampled on even and uneven steps")
    for inputs in ([0.0, 1.0, 2.0], [0.5, 1.0, 1.6]):
        values = [3 * (x - 1.3) ** 2 + 0.2 for x in inputs]
        assert margins.vertex(inputs, values, 1) == pytest.approx(0.2, abs=1e-9)


def test_write_trip_with_swapped_sign_fails():
    print("a stored node that falls as the bitline rises is refused")
    with pytest.raises(margins.MarginError):
        margins.write_trip(INPUTS, LEVELS, folded_loop(0.35, gain=-1.0))


def test_descending_levels_fail():
    print("levels given from the top down are refused")
    with pytest.raises(margins.MarginError):
        margins.write_trip(INPUTS, list(reversed(LEVELS)), list(reversed(folded_loop(0.35))))


def test_cell_without_stored_state_fails():
    print("a cell pinned low has no upper branch")
    with pytest.raises(margins.MarginError):
        margins.write_trip(INPUTS, LEVELS, [[0.1 for _ in INPUTS] for _ in LEVELS])


def test_unwritten_cell_gives_none():
    print("a cell that keeps its state at the lowest level has no trip point")
    assert margins.write_trip(INPUTS, LEVELS, folded_loop(-0.5)) is None


# statistics

def test_statistics_on_known_list():
    print("mean 5 and sample sigma of 2, 4, 4, 4, 5, 5, 7, 9")
    summary = margins.statistics([2, 4, 4, 4, 5, 5, 7, 9])
    assert summary["mean"] == pytest.approx(5.0)
    assert summary["sigma"] == pytest.approx(math.sqrt(32 / 7))
    assert summary["min"] == 2 and summary["max"] == 9
    assert summary["percentiles"][50] == pytest.approx(4.5)


def test_statistics_needs_two_values():
    with pytest.raises(margins.MarginError):
        margins.statistics([1.0])


def test_worst_state_in_both_orders():
    print("worse state picked whichever comes first")
    good = {"mean": 100.0, "sigma": 5.0}
    bad = {"mean": 90.0, "sigma": 10.0}
    assert margins.worst_state({"q1": good, "q0": bad}, 4) == (50.0, "q0")
    assert margins.worst_state({"q1": bad, "q0": good}, 4) == (50.0, "q1")
    # a larger sigma can outweigh a larger mean
    assert margins.worst_state({"q1": {"mean": 120.0, "sigma": 20.0}, "q0": good}, 4) == (40.0, "q1")


# whole post run on written tables

def test_snm_post_on_case(tmp_path):
    print("snm post script on a three-cell case")
    for state in ("q1", "q0"):
        shutil.copy(os.path.join(CASES, f"margins_snm_{state}.txt"), tmp_path / f"snm_{state}.txt")
    result = run_post("snm", tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # q1 cells 400, 350, 300 mV and q0 cells 250, 250, 400 mV, each read
    # about 3 mV low because the 5 mV sweep rounds the step corners
    assert values["snm_q1_mean_mv"] == pytest.approx(350, abs=5)
    assert values["snm_q1_sigma_mv"] == pytest.approx(50, abs=2)
    assert values["snm_q0_mean_mv"] == pytest.approx(300, abs=5)
    assert values["snm_q0_min_mv"] == pytest.approx(250, abs=5)
    sigma_q0 = math.sqrt(2 * 50 ** 2 + 100 ** 2) / math.sqrt(2)
    assert values["rsnm_m4s_mv"] == pytest.approx(min(350 - 200, 300 - 4 * sigma_q0), abs=8)
    assert values["rsnm_m6s_mv"] == pytest.approx(min(350 - 300, 300 - 6 * sigma_q0), abs=10)


def test_wm_post_on_case(tmp_path):
    print("wm post script on two cells per state")
    shutil.copy(os.path.join(CASES, "margins_wm.txt"), tmp_path / "wm.txt")
    result = run_post("wm", tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # q1 cells flip at 500 and 300 mV, q0 cells at 400 and 380 mV
    assert values["wm_q1_mean_mv"] == pytest.approx(400, abs=2)
    assert values["wm_q0_mean_mv"] == pytest.approx(390, abs=2)
    assert values["wm_q0_sigma_mv"] == pytest.approx(14.14, abs=1)
    assert values["wm_m4s_mv"] == pytest.approx(400 - 4 * 141.42, abs=4)


@pytest.mark.parametrize("mode", ["snm", "wm"])
def test_missing_file_fails(tmp_path, mode):
    print(f"{mode} post script on an empty folder")
    result = run_post(mode, tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_empty_file_fails(tmp_path):
    print("wm post script on an empty table")
    (tmp_path / "wm.txt").write_text("")
    assert run_post("wm", tmp_path).returncode != 0


def test_garbled_line_fails(tmp_path):
    print("wm post script on a table with a broken number")
    lines = open(os.path.join(CASES, "margins_wm.txt")).read().splitlines()
    fields = lines[5].split()
    fields[3] = "1.0x5"
    lines[5] = " ".join(fields)
    (tmp_path / "wm.txt").write_text("\n".join(lines) + "\n")
    result = run_post("wm", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_short_top_level_fails(tmp_path):
    print("wm post script on a table whose bitline stops a level below the supply")
    lines = open(os.path.join(CASES, "margins_wm.txt")).read().splitlines()
    top = max(float(line.split()[1]) for line in lines[1:])
    kept = [line for line in lines[1:] if float(line.split()[1]) < top - 1e-6]
    (tmp_path / "wm.txt").write_text("\n".join(lines[:1] + kept) + "\n")
    result = run_post("wm", tmp_path)
    assert result.returncode != 0
    assert "below the supply" in result.stderr


def test_short_line_fails(tmp_path):
    print("snm post script on a table with a cut line")
    shutil.copy(os.path.join(CASES, "margins_snm_q0.txt"), tmp_path / "snm_q0.txt")
    lines = open(os.path.join(CASES, "margins_snm_q1.txt")).read().splitlines()
    lines[10] = " ".join(lines[10].split()[:-1])
    (tmp_path / "snm_q1.txt").write_text("\n".join(lines) + "\n")
    assert run_post("snm", tmp_path).returncode != 0


def test_equal_cells_fail(tmp_path):
    print("identical cells mean that mismatch is off")
    lines = open(os.path.join(CASES, "margins_wm.txt")).read().splitlines()
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    # copy the first cell of each state over the second
    for row in rows:
        row[header.index("xa2.q")] = row[header.index("xa1.q")]
    (tmp_path / "wm.txt").write_text("\n".join([" ".join(header)] + [" ".join(r) for r in rows]) + "\n")
    result = run_post("wm", tmp_path)
    assert result.returncode != 0
    assert "mismatch is off" in result.stderr


# write trip inside a window

def window_levels(centre, low=-3, high=3, step=0.03):
    return [centre + k * step for k in range(low, high + 1)]


def folded_window(levels, trip, fold=0.75):
    def output(x, level):
        if x < 0.25:
            return x + 0.05
        return x + (level - trip) - 20 * (x - fold) ** 2
    return [[output(x, level) for x in INPUTS] for level in levels]


@pytest.mark.parametrize("trip, centre", [(0.4137, 0.43), (0.4137, 0.40), (0.6249, 0.66)])
def test_window_trip_found(trip, centre):
    print(f"window about {centre} V on a cell folding at {trip} V")
    levels = window_levels(centre)
    assert margins.write_trip(INPUTS, levels, folded_window(levels, trip), window=True) \
        == pytest.approx(trip, abs=0.0005)


@pytest.mark.parametrize("fold", [0.7213, 0.7788])
def test_window_trip_with_fold_either_side(fold):
    print(f"fold at loop input {fold} V, left and right of the nearest input")
    levels = window_levels(0.5)
    assert margins.write_trip(INPUTS, levels, folded_window(levels, 0.48, fold), window=True) \
        == pytest.approx(0.48, abs=0.0005)


def test_window_missing_fold_neighbour_fails():
    # A window 30 mV wide holds only the least point of the upper branch.
    print("window too narrow to hold the fold's neighbours")
    levels = window_levels(0.5, low=-1, high=2, step=0.01)
    with pytest.raises(margins.MarginError, match="misses the fold"):
        margins.write_trip(INPUTS, levels, folded_window(levels, 0.495), window=True)
    assert margins.write_trip(INPUTS, levels, folded_window(levels, 0.495)) == pytest.approx(0.495, abs=0.002)


def test_window_above_trip_gives_none():
    print("window whose lowest level still keeps the state")
    levels = window_levels(0.6)
    assert margins.write_trip(INPUTS, levels, folded_window(levels, 0.45), window=True) is None


def test_window_below_branch_fails():
    print("window under the whole upper branch")
    levels = window_levels(0.2)
    with pytest.raises(margins.MarginError):
        margins.write_trip(INPUTS, levels, folded_window(levels, 0.45), window=True)


@pytest.mark.parametrize("inner", ["input", "level"])
def test_cell_grid_in_either_nesting(inner):
    print(f"one cell's sweep cut into a grid, {inner} swept inside")
    points = [(level, x) for level in (0.3, 0.4) for x in (0.1, 0.2, 0.3)]
    if inner == "level":
        points = sorted(points, key=lambda point: point[1])
    bitline = [level for level, _ in points]
    inputs = [x for _, x in points]
    stored = [10 * level + x for level, x in points]
    levels, steps, grid = margins.cell_grid(bitline, inputs, stored, "case")
    assert levels == [0.3, 0.4] and steps == [0.1, 0.2, 0.3]
    assert grid == [[pytest.approx(3.1), pytest.approx(3.2), pytest.approx(3.3)],
                    [pytest.approx(4.1), pytest.approx(4.2), pytest.approx(4.3)]]


def test_cell_grid_with_hole_or_repeat_fails():
    print("a sweep that misses one point or repeats one is refused")
    bitline = [0.3, 0.3, 0.3, 0.4, 0.4, 0.4]
    with pytest.raises(margins.MarginError, match="loop input differs"):
        margins.cell_grid(bitline, [0.1, 0.2, 0.3, 0.1, 0.25, 0.3], [0] * 6, "case")
    with pytest.raises(margins.MarginError, match="twice"):
        margins.cell_grid(bitline, [0.1, 0.2, 0.2, 0.1, 0.2, 0.3], [0] * 6, "case")


def test_placement_floor(tmp_path):
    print("placement sweep from -0.2 V past a 1 V supply")
    shutil.copy(os.path.join(CASES, "margins_wm_place.txt"), tmp_path / "wm_place.txt")
    assert margins.placement_floor(str(tmp_path / "wm_place.txt"), 1.0) == pytest.approx(-0.2)
    with pytest.raises(margins.MarginError, match="below the supply"):
        margins.placement_floor(str(tmp_path / "wm_place.txt"), 1.2)
    with pytest.raises(margins.MarginError, match="missing"):
        margins.placement_floor(str(tmp_path / "absent.txt"), 1.0)


def copy_window_case(folder):
    shutil.copy(os.path.join(CASES, "margins_wm_window.txt"), folder / "wm_window.txt")
    shutil.copy(os.path.join(CASES, "margins_wm_place.txt"), folder / "wm_place.txt")


def test_wm_window_post_on_case(tmp_path):
    print("wm post script on two windowed cells per state")
    copy_window_case(tmp_path)
    result = run_post("wm", tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # q1 cells flip at 500 and 300 mV, q0 cells at 400 and 380 mV
    assert values["wm_q1_mean_mv"] == pytest.approx(400, abs=0.5)
    assert values["wm_q1_min_mv"] == pytest.approx(300, abs=0.5)
    assert values["wm_q0_mean_mv"] == pytest.approx(390, abs=0.5)
    assert values["wm_q0_sigma_mv"] == pytest.approx(14.14, abs=0.5)
    assert values["wm_m4s_mv"] == pytest.approx(400 - 4 * 141.42, abs=2)
    assert values["wm_q1_unwritten"] == 0


def rewrite_window(folder, change):
    """Rewrite the windowed case, passing each row's fields by column name."""
    lines = open(os.path.join(CASES, "margins_wm_window.txt")).read().splitlines()
    header = lines[0].split()
    rows = [dict(zip(header, line.split())) for line in lines[1:]]
    for row in rows:
        change(row)
    body = [" ".join(row[name] for name in header) for row in rows]
    (folder / "wm_window.txt").write_text("\n".join([" ".join(header)] + body) + "\n")
    shutil.copy(os.path.join(CASES, "margins_wm_place.txt"), folder / "wm_place.txt")


def lower_window(row, floor=-0.2):
    """Move the window of cell xa2 to start at floor and let it flip at -0.6 V, below it."""
    level = floor + 0.09 + float(row["shift"])
    x = float(row["x"])
    stored = x + 0.05 if x < 0.25 else x + (level + 0.6) - 20 * (x - 0.75) ** 2
    row["bw_xa2"] = f"{level:.7e}"
    row["xa2.q"] = f"{stored:.7e}"


def test_unwritten_cell_at_floor_counts(tmp_path):
    print("a cell whose window reaches the floor and keeps its state reads unwritten")
    rewrite_window(tmp_path, lower_window)
    result = run_post("wm", tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wm_q1_unwritten"] == 1
    assert values["wm_q1_min_mv"] == pytest.approx(-200, abs=0.01)


def test_kept_state_above_floor_fails(tmp_path):
    print("a cell that keeps its state at a window above the floor is refused")
    rewrite_window(tmp_path, lambda row: lower_window(row, floor=-0.1))
    result = run_post("wm", tmp_path)
    assert result.returncode != 0
    assert "below its window" in result.stderr


def test_window_without_placement_fails(tmp_path):
    print("wm post script on a windowed table without its placement sweep")
    shutil.copy(os.path.join(CASES, "margins_wm_window.txt"), tmp_path / "wm_window.txt")
    result = run_post("wm", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_grid_and_window_together_fail(tmp_path):
    print("wm post script on a folder that holds both kinds of table")
    copy_window_case(tmp_path)
    shutil.copy(os.path.join(CASES, "margins_wm.txt"), tmp_path / "wm.txt")
    result = run_post("wm", tmp_path)
    assert result.returncode != 0
    assert "both" in result.stderr


def test_garbled_window_fails(tmp_path):
    print("wm post script on a windowed table with a broken level")
    rewrite_window(tmp_path, lambda row: row.update({"bw_xb1": "0.4.1"}) if row["x"].startswith("5") else None)
    result = run_post("wm", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_window_missing_cell_level_fails(tmp_path):
    print("wm post script on a windowed table without one cell's bitline")
    lines = open(os.path.join(CASES, "margins_wm_window.txt")).read().splitlines()
    header = lines[0].split()
    drop = header.index("bw_xb2")
    kept = [" ".join(f for i, f in enumerate(line.split()) if i != drop) for line in lines]
    (tmp_path / "wm_window.txt").write_text("\n".join(kept) + "\n")
    shutil.copy(os.path.join(CASES, "margins_wm_place.txt"), tmp_path / "wm_place.txt")
    result = run_post("wm", tmp_path)
    assert result.returncode != 0
    assert "no column bw_xb2" in result.stderr


def test_window_branch_ending_at_middle_side():
    # At hot, fast corners the upper branch can reach its least level right
    # beside the middle branch, where the grid too has no left neighbour.
    print("branch that rises from its low-input end, window and full grid alike")

    def output(x, level, trip=0.57):
        if x < 0.5:
            return x + (level - trip) - 4
        return x + (level - trip) - 0.5 * (x - 0.5)

    for levels in (window_levels(0.6), LEVELS):
        grid = [[output(x, level) for x in INPUTS] for level in levels]
        assert margins.write_trip(INPUTS, levels, grid, window=True) == pytest.approx(0.57, abs=0.0005)
