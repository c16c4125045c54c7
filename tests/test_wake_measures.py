"""Wake, sleep and retention measures on known waveforms"""
import re

import pytest

from bench_deck import SUPPLY, pulses, pwl, run_deck, settle

ROWS = 16
COLUMNS = 16


# READY order and the replica-only cycle
def ready_control(checks=((2, 1),), ready_by=39):
    """One ready.ctl call per (ready_from in ns, ready_cycle), then both figures."""
    control = ["let ready_order = 1", "let wake_cycle = 1", f"let ready_by = {ready_by}n"]
    for ready_from, cycle in checks:
        control += [f"let ready_from = {ready_from}n", f"let ready_cycle = {cycle}", ".include ready.ctl"]
    return settle(control + ['echo "ready_order = $&ready_order"', 'echo "wake_cycle = $&wake_cycle"'])


def wake_sources(done, ready, rwloff_low=(), pre_high=()):
    """DONE pulses, READY high over the given windows, RWLOFF high but for rwloff_low, PRE_N low but for pre_high."""
    rwloff = [(0, SUPPLY)]
    for fall, rise in rwloff_low:
        rwloff += [(fall, SUPPLY), (fall + 0.05, 0), (rise, 0), (rise + 0.05, SUPPLY)]
    return {"xdut.done": pulses(*done), "xdut.rwloff": pwl(rwloff), "xdut.pre_n": pulses(*pre_high),
            "ready": pulses(*ready)}


def test_ready_after_a_replica_cycle_passes(tmp_path):
    sources = wake_sources(done=[(10, 11)], ready=[(12, 45)], rwloff_low=[(9, 10.5)], pre_high=[(8.5, 10.8)])
    figures, log = run_deck(tmp_path, sources, ready_control())
    assert figures["ready_order"] == 1, log
    assert figures["wake_cycle"] == 1, log


def test_ready_while_done_is_high_fails_the_order(tmp_path):
    sources = wake_sources(done=[(10, 13)], ready=[(12, 45)])
    figures, log = run_deck(tmp_path, sources, ready_control())
    assert figures["ready_order"] == 0, log
    assert figures["wake_cycle"] == 1, log


def test_ready_while_precharge_is_off_fails_the_order(tmp_path):
    sources = wake_sources(done=[(10, 11)], ready=[(12, 45)], pre_high=[(8.5, 12.5)])
    figures, log = run_deck(tmp_path, sources, ready_control())
    assert figures["ready_order"] == 0, log


def test_ready_while_rwl_is_on_fails_the_order(tmp_path):
    sources = wake_sources(done=[(10, 11)], ready=[(12, 45)], rwloff_low=[(9, 12.5)])
    figures, log = run_deck(tmp_path, sources, ready_control())
    assert figures["ready_order"] == 0, log


def test_done_only_after_ready_fails_the_cycle(tmp_path):
    sources = wake_sources(done=[(14, 15)], ready=[(12, 45)])
    figures, log = run_deck(tmp_path, sources, ready_control())
    assert figures["wake_cycle"] == 0, log
    assert figures["ready_order"] == 1, log


def test_done_before_ready_from_does_not_count(tmp_path):
    sources = wake_sources(done=[(1, 1.5)], ready=[(12, 45)])
    figures, log = run_deck(tmp_path, sources, ready_control())
    assert figures["wake_cycle"] == 0, log


def test_a_reset_check_asks_no_cycle(tmp_path):
    sources = wake_sources(done=[(14, 15)], ready=[(12, 45)])
    figures, log = run_deck(tmp_path, sources, ready_control(checks=[(2, 0)]))
    assert figures["wake_cycle"] == 1, log
    assert figures["ready_order"] == 1, log


def test_ready_that_never_rises_fails_the_order(tmp_path):
    sources = wake_sources(done=[(10, 11)], ready=[])
    figures, log = run_deck(tmp_path, sources, ready_control())
    assert figures["ready_order"] == 0, log


def test_ready_after_ready_by_fails_the_order(tmp_path):
    sources = wake_sources(done=[(10, 11)], ready=[(30, 45)])
    figures, log = run_deck(tmp_path, sources, ready_control(ready_by=25))
    assert figures["ready_order"] == 0, log


@pytest.mark.parametrize("bad_first", [True, False])
def test_one_bad_wake_fails_the_order_in_either_place(tmp_path, bad_first):
    # READY rises at 12 and 32 ns; DONE is still high at the bad one
    done = [(10, 13), (30, 31)] if bad_first else [(10, 11), (30, 33)]
    sources = wake_sources(done=done, ready=[(12, 20), (32, 45)])
    figures, log = run_deck(tmp_path, sources, ready_control(checks=[(2, 1), (21, 1)]))
    assert figures["ready_order"] == 0, log
    assert figures["wake_cycle"] == 1, log


@pytest.mark.parametrize("missing_first", [True, False])
def test_one_wake_without_done_fails_the_cycle_in_either_place(tmp_path, missing_first):
    done = [(30, 31)] if missing_first else [(10, 11)]
    sources = wake_sources(done=done, ready=[(12, 20), (32, 45)])
    figures, log = run_deck(tmp_path, sources, ready_control(checks=[(2, 1), (21, 1)]))
    assert figures["wake_cycle"] == 0, log
    assert figures["ready_order"] == 1, log


def test_two_good_wakes_pass(tmp_path):
    sources = wake_sources(done=[(10, 11), (30, 31)], ready=[(12, 20), (32, 45)])
    figures, log = run_deck(tmp_path, sources, ready_control(checks=[(2, 1), (21, 1)]))
    assert figures["ready_order"] == 1, log
    assert figures["wake_cycle"] == 1, log


def test_a_missing_done_node_gives_an_error(tmp_path):
    sources = wake_sources(done=[(10, 11)], ready=[(12, 45)])
    del sources["xdut.done"]
    figures, log = run_deck(tmp_path, sources, ready_control())
    # the error line voids the run, and the failed measure leaves DONE at its failing level
    assert re.search(r"(?i)error.*xdut\.done", log), log
    assert figures.get("ready_order", 0) == 0, log


# cells against the expected contents
def checkerboard_bit(row, column):
    return (row + column) % 2


def cell_sources(levels):
    """q and qb of every cell from levels[(row, column)] = (q, qb) in volts, else the checkerboard."""
    sources = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            bit = checkerboard_bit(row, column)
            q, qb = levels.get((row, column), (SUPPLY * bit, SUPPLY * (1 - bit)))
            sources[f"xdut.xarray.xr{row}c{column}_q"] = str(q)
            sources[f"xdut.xarray.xr{row}c{column}_qb"] = str(qb)
    return sources


def cells_control(words=()):
    """The checkerboard as memory, with (word, data) changes, then the counts."""
    control = ["let word = vector(32)", "let parity = floor(word / 2) + word - 2 * floor(word / 2)",
               "let memory = 255 * (parity - 2 * floor(parity / 2))", "let moment = 5n"]
    control += [f"let memory[{word}] = {data}" for word, data in words]
    control += [".include cells.ctl", 'echo "wrong_bits = $&wrong_bits"']
    for word in (0, 13, 30, 31):
        control += [f"let count = word_wrong[{word}]", f'echo "word{word} = $&count"']
    return settle(control)


def test_checkerboard_cells_hold(tmp_path):
    figures, log = run_deck(tmp_path, cell_sources({}), cells_control(), stop=10)
    assert figures["wrong_bits"] == 0, log


def test_checkerboard_of_the_bench_matches_the_rows_and_columns():
    # word w, bit i is row w >> 1, column 2i + (w & 1); the bench's memory is 255 on odd row + word parity
    for word in range(32):
        data = 255 * (((word >> 1) + (word & 1)) % 2)
        for bit in range(8):
            assert (data >> bit) & 1 == checkerboard_bit(word >> 1, 2 * bit + (word & 1))


@pytest.mark.parametrize("cell, word, other", [((15, 7), "word31", "word30"), ((0, 0), "word0", "word13")])
def test_a_flipped_cell_counts_in_its_word(tmp_path, cell, word, other):
    # row 15, column 7 is bit 3 of word 31 and holds 0; row 0, column 0 is bit 0 of word 0 and holds 0
    row, column = cell
    bit = checkerboard_bit(row, column)
    levels = {cell: (SUPPLY * (1 - bit), SUPPLY * bit)}
    figures, log = run_deck(tmp_path, cell_sources(levels), cells_control(), stop=10)
    assert figures["wrong_bits"] == 1, log
    assert figures[word] == 1, log
    assert figures[other] == 0, log


def test_a_lost_one_counts(tmp_path):
    # row 6, column 1 is bit 0 of word 13 and holds 1 in the checkerboard
    levels = {(6, 1): (0, SUPPLY)}
    figures, log = run_deck(tmp_path, cell_sources(levels), cells_control(), stop=10)
    assert figures["wrong_bits"] == 1, log
    assert figures["word13"] == 1, log


def test_a_cell_with_both_nodes_high_is_wrong(tmp_path):
    # row 6, column 1: word 13, bit 0
    levels = {(6, 1): (SUPPLY, SUPPLY)}
    figures, log = run_deck(tmp_path, cell_sources(levels), cells_control(), stop=10)
    assert figures["wrong_bits"] == 1, log
    assert figures["word13"] == 1, log


def test_an_inverted_word_counts_every_bit(tmp_path):
    figures, log = run_deck(tmp_path, cell_sources({}), cells_control(words=[(0, 255)]), stop=10)
    assert figures["wrong_bits"] == 8, log
    assert figures["word0"] == 8, log


def test_a_written_word_matches_its_new_data(tmp_path):
    # word 31 (row 15, odd columns) written with ones
    levels = {(15, column): (SUPPLY, 0) for column in range(1, COLUMNS, 2)}
    figures, log = run_deck(tmp_path, cell_sources(levels), cells_control(words=[(31, 255)]), stop=10)
    assert figures["wrong_bits"] == 0, log


def test_a_missing_cell_node_gives_an_error(tmp_path):
    sources = cell_sources({})
    del sources["xdut.xarray.xr9c4_qb"]
    figures, log = run_deck(tmp_path, sources, cells_control(), stop=10)
    assert re.search(r"(?i)error.*xr9c4_qb", log), log
    assert figures["wrong_bits"] == 1, log


def test_saved_cell_nodes_are_the_ones_that_cells_reads(tmp_path):
    # with a .save line only the saved nodes exist, so every node that cells.ctl reads must be saved
    control = [".include cell_nodes.ctl"] + cells_control()
    figures, log = run_deck(tmp_path, cell_sources({}), control, stop=10, netlist=[".save v(vbench)"])
    assert not re.search(r"(?i)error|failed", log), log
    assert figures["wrong_bits"] == 0, log


# step grid
def grid_control(windows):
    control = [f"let grid_from = vector({len(windows)}) * 0", f"let grid_to = vector({len(windows)}) * 0"]
    for index, (low, high) in enumerate(windows):
        control += [f"let grid_from[{index}] = {low}n", f"let grid_to[{index}] = {high}n"]
    control += [".include grid.ctl", "run"]
    probes = {"inside_one": (5, 20), "between": (40, 400), "inside_two": (500, 530)}
    for name, (low, high) in probes.items():
        control += [f"let inside = (time gt {low}n) * (time lt {high}n)",
                    "let steps = inside[1, length(time) - 1] * (time[1, length(time) - 1] - time[0, length(time) - 2])",
                    f"let {name} = vecmax(steps) * 1e9", f'echo "{name} = ${name}"'.replace(f"${name}", f"$&{name}")]
    return control


def test_grid_limits_steps_inside_its_windows_only(tmp_path):
    netlist = ["VGRID grid 0 PWL(0 0)", "RGRID grid 0 1meg"]
    figures, log = run_deck(tmp_path, {}, grid_control([(0, 30), (490, 540)]), netlist=netlist,
                            tran=".tran 50p 600n 0 10n")
    assert 0.5 < figures["inside_one"] <= 1.0 + 1e-6, log
    assert 0.5 < figures["inside_two"] <= 1.0 + 1e-6, log
    assert figures["between"] > 5, log


def test_grid_without_its_windows_fails(tmp_path):
    netlist = ["VGRID grid 0 PWL(0 0)", "RGRID grid 0 1meg"]
    control = [line for line in grid_control([(0, 30)]) if "grid_to" not in line]
    figures, log = run_deck(tmp_path, {}, control, netlist=netlist, tran=".tran 50p 100n 0 10n")
    assert re.search(r"(?i)error.*grid_to", log), log

