"""Datasheet plot reader tests"""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import plot_datasheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402

HEADER = "row,where,value,unit,netlist"
FAST = {"tt": 1.77, "ss": 2.90, "ff": 1.22, "sf": 2.22, "fs": 2.28}
SLOW = {"tt": 2.10, "ss": 3.45, "ff": 1.46, "sf": 2.65, "fs": 2.70}


def access_lines(slow_first=False):
    fast = [f"access_fast,{corner},{value},ns,schematic" for corner, value in FAST.items()]
    slow = [f"access_slow,{corner},{value},ns,schematic" for corner, value in SLOW.items()]
    other = ["split_slow,sf,321.4,mV,schematic", "rsnm_4sigma,ff vdd=1.08 sample 2,57.91,mV,schematic"]
    return [HEADER] + other[:1] + (slow + fast if slow_first else fast + slow) + other[1:]


def write(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


# access times

@pytest.mark.parametrize("slow_first", [False, True])
def test_access_by_corner_and_speed(tmp_path, slow_first):
    print("reading a values.csv with known access times")
    times = plot_datasheet.read_access(write(tmp_path, "values.csv", access_lines(slow_first)))
    assert times["fast"] == FAST
    assert times["slow"] == SLOW
    assert times["fast"]["ss"] == 2.90 and times["slow"]["ss"] == 3.45


def test_access_missing_row(tmp_path):
    print("dropping access_slow at fs")
    lines = [line for line in access_lines() if not line.startswith("access_slow,fs,")]
    with pytest.raises(PlotError, match="access_slow row at fs"):
        plot_datasheet.read_access(write(tmp_path, "values.csv", lines))


@pytest.mark.parametrize("garbled", ["access_fast,tt,1.77,ns", "access_fast,tt,fast,ns,schematic",
                                     "access_fast,tt,1.77,ps,schematic", "access_fast,corner9,1.77,ns,schematic",
                                     "split_slow,sf,321.4"])
def test_access_garbled_line(tmp_path, garbled):
    print(f"garbling one line: {garbled}")
    lines = access_lines() + [garbled]
    with pytest.raises(PlotError):
        plot_datasheet.read_access(write(tmp_path, "values.csv", lines))


def test_access_missing_file_and_header(tmp_path):
    print("reading a missing file and a file without its header")
    with pytest.raises(PlotError, match="missing"):
        plot_datasheet.read_access(os.path.join(tmp_path, "values.csv"))
    with pytest.raises(PlotError, match="header"):
        plot_datasheet.read_access(write(tmp_path, "values.csv", access_lines()[1:]))


# worst margin run

def margin_runs(folder, order):
    for name in order:
        os.makedirs(os.path.join(folder, name))


@pytest.mark.parametrize("order", [("ff_vdd_1.08_sample_2", "tt_vdd_1.08_sample_1"),
                                   ("tt_vdd_1.08_sample_1", "ff_vdd_1.08_sample_2")])
def test_worst_run_either_order(tmp_path, order):
    print("picking the run and state with the least mean - 4 sigma")
    margin_runs(tmp_path, order)
    cells = {"tt": {"q0": [100.0, 110.0, 120.0], "q1": [90.0, 100.0, 110.0]},
             "ff": {"q0": [60.0, 70.0, 80.0], "q1": [70.0, 75.0, 80.0]}}

    def reader(path):
        return cells[os.path.basename(path)[:2]]

    worst = plot_datasheet.worst_run(str(tmp_path), reader, "test")
    assert (worst["corner"], worst["sample"], worst["state"]) == ("ff", 2, "q0")
    assert worst["low"] == pytest.approx(70.0 - 4 * 10.0)


def test_worst_run_no_runs(tmp_path):
    print("reading a margin folder with no runs")
    with pytest.raises(PlotError, match="no run folders"):
        plot_datasheet.worst_run(str(tmp_path), lambda path: {}, "test")


def test_snm_cells_missing_state(tmp_path):
    print("reading a run folder without snm_q1.txt")
    os.makedirs(os.path.join(tmp_path, "tt_vdd_1.08_sample_1"))
    with pytest.raises(Exception, match="missing"):
        plot_datasheet.snm_cells(os.path.join(tmp_path, "tt_vdd_1.08_sample_1"))


# sleep current

def test_sleep_current(tmp_path):
    print("reading a sleep current table")
    lines = ["temp_c,i_sleep_ua", "-40,0.012", "27,0.20", "85,1.50"]
    temperatures, currents = plot_datasheet.read_sleep_current(write(tmp_path, "sleep_current.csv", lines))
    assert temperatures == [-40.0, 27.0, 85.0]
    assert currents == [0.012, 0.20, 1.50]


@pytest.mark.parametrize("lines", [["temp_c,i_sleep_ua", "-40,0.012", "27,0.20", "85"],
                                   ["temp_c,i_sleep_ua", "-40,0.012", "27,low", "85,1.50"],
                                   ["i_sleep_ua,temp_c", "0.012,-40", "1.50,85"],
                                   ["temp_c,i_sleep_ua", "-40,0.012", "60,0.9"],
                                   ["temp_c,i_sleep_ua", "85,1.50", "-40,0.012"],
                                   ["temp_c,i_sleep_ua", "-40,0", "85,1.50"]])
def test_sleep_current_bad(tmp_path, lines):
    print(f"reading a bad sleep current table: {lines[1:]}")
    with pytest.raises(PlotError):
        plot_datasheet.read_sleep_current(write(tmp_path, "sleep_current.csv", lines))


# waveform

def test_falling_edge():
    print("finding SLEEP falling after a given time")
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    values = [0.0, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0]
    assert plot_datasheet.falling_edge(times, values, 0.6, 0.0) == 2.0
    assert plot_datasheet.falling_edge(times, values, 0.6, 3.0) == 6.0
    with pytest.raises(PlotError):
        plot_datasheet.falling_edge(times, values, 0.6, 6.0)


def test_waveform_columns(tmp_path):
    print("reading a wrdata file with and without a Q column")
    names = ["time", "time", "sleep", "xdut.vddp", "xdut.pwr_ok", "ready", "q0"]
    rows = [" ".join(names)] + [" ".join(str(i * value) for value in (1e-9, 1e-9, 1, 2, 3, 4, 5)) for i in range(3)]
    times, signals = plot_datasheet.read_waveform(write(tmp_path, "wake.txt", rows))
    assert times == pytest.approx([0.0, 1.0, 2.0])
    assert signals["xdut.vddp"] == [0.0, 2.0, 4.0]
    assert signals["q0"] == [0.0, 5.0, 10.0]
    rows[0] = rows[0].replace(" q0", " q1")
    with pytest.raises(PlotError, match="no column q0"):
        plot_datasheet.read_waveform(write(tmp_path, "wake.txt", rows))


# wake bench writer

SOURCE = """Fusarow wake-up and retention

.include ../ip/fusarow.sp
.include macro.inc

* array starts as the checkerboard
.param checker=1
.include array_contents.inc

* phases: after reset, after 1 us of sleep, after 1 us of sleep with VDDP collapsed
.param sleep_one=40n wake_one={sleep_one+1u} sleep_two={wake_one+40n} wake_two={sleep_two+1u}
.csparam sleep_one={sleep_one}
.csparam wake_one={wake_one}
.csparam sleep_two={sleep_two}
.csparam wake_two={wake_two}

* phase windows and the timed sleeps, 0 to 1 V
VPHASE0 phase0 0 PWL(0 1 {sleep_one} 1 {sleep_one+0.1n} 0)
VPHASE1 phase1 0 PWL(0 0 {sleep_one} 0 {sleep_one+0.1n} 1 {sleep_two} 1 {sleep_two+0.1n} 0)
VPHASE2 phase2 0 PWL(0 0 {sleep_two} 0 {sleep_two+0.1n} 1)
VSLEEPTIMED sleep_timed 0 PWL(0 0 {sleep_one} 0 {sleep_one+0.1n} 1 {wake_one} 1 {wake_one+0.1n} 0
+ {sleep_two} 0 {sleep_two+0.1n} 1 {wake_two} 1 {wake_two+0.1n} 0)
RSLEEPTIMED sleep_timed 0 1meg
BSLEEP sleep_raw 0 V = v(vbench) * (v(phase0) * v(ready_sleep) + v(sleep_timed))

* bench switch that collapses VDDP during the second sleep, standing for a sleep long enough
* to discharge it
VDIS discharge 0 PWL(0 0 {sleep_two+20n} 0 {sleep_two+20.1n} 1 {wake_two-20n} 1 {wake_two-19.9n} 0)
SDIS xdut.vddp 0 discharge 0 swdischarge

* step grid, shaped by grid.ctl
VGRID grid 0 PWL(0 0)
RGRID grid 0 1meg

.save v(vbench) v(clk) v(sleep) v(ready) v(q0)
.save v(xdut.done) v(xdut.rwloff) v(xdut.pre_n)
* The run ends 30 ns after the second wake-up, 4 ns after the last strobe at ss. A strobe past
* the end fails its measure, which voids the run.
.tran 50p 2110n 0 10n

.control
let grid_to = vector(4) * 0
let grid_to[0] = sleep_one + 20n
.include grid.ctl
.include cell_nodes.ctl
run
.include qtime.ctl
.include ready.ctl
.include cells.ctl
echo "t_wake_ns = $&t_wake_ns"
.endc
.end
"""
INCLUDED = ("ip/fusarow.sp", "benches/macro.inc", "benches/array_contents.inc", "benches/grid.ctl",
            "benches/qtime.ctl")


def wake_project(folder, source=SOURCE):
    """A project tree with the wake deck and the files that it includes."""
    for name in INCLUDED:
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {name}\n")
    deck = folder / "benches" / "wake.sp"
    deck.write_text(source)
    return deck


def test_wake_bench(tmp_path):
    print("writing the short wake deck from a deck with the wake bench's lines")
    source = wake_project(tmp_path)
    out = tmp_path / "build" / "datasheet"
    plot_datasheet.write_wake_bench(str(source), str(out))
    deck = (out / "wake.sp").read_text()
    lines = deck.splitlines()

    print("  title, generated line and includes")
    assert lines[0] == "Fusarow wake-up waveform from a collapsed VDDP"
    assert lines[1].startswith("* Generated by scripts/plot_datasheet.py")
    includes = [line for line in lines if line.startswith(".include ")]
    assert includes == [".include ../../ip/fusarow.sp", ".include ../../benches/macro.inc",
                        ".include ../../benches/array_contents.inc", ".include ../../benches/grid.ctl",
                        ".include ../../benches/qtime.ctl"]
    for line in includes:
        assert (out / line.split()[1]).resolve().is_file()

    print("  one sleep from 40 to 240 ns, VDDP switch on from 60 to 220 ns")
    assert ".param sleep_two=40n wake_two=240n" in lines
    assert "VPHASE0 phase0 0 PWL(0 1 {sleep_two} 1 {sleep_two+0.1n} 0)" in lines
    assert "VPHASE1 phase1 0 PWL(0 0)" in lines
    assert "VPHASE2 phase2 0 PWL(0 0 {sleep_two} 0 {sleep_two+0.1n} 1)" in lines
    assert "VSLEEPTIMED sleep_timed 0 PWL(0 0 {sleep_two} 0 {sleep_two+0.1n} 1 {wake_two} 1 {wake_two+0.1n} 0)" in lines
    assert "VDIS discharge 0 PWL(0 0 60n 0 60.1n 1 220n 1 220.1n 0)" in lines
    assert "SDIS xdut.vddp 0 discharge 0 swdischarge" in lines
    assert not any(line.startswith("+") for line in lines)
    for stale in ("sleep_one", "wake_one", ".csparam", "1u", "2110", "second sleep", "cell_nodes", "cells.ctl",
                  "ready.ctl", "t_wake_ns"):
        assert stale not in deck, stale

    print("  saved signals, stop time and step grid")
    saves = [line for line in lines if line.startswith(".save")]
    assert saves == [".save v(clk) v(sleep) v(ready) v(vbench) v(xdut.vddp) v(xdut.pwr_ok) "
                     + " ".join(f"v(q{bit})" for bit in range(8))]
    assert ".tran 50p 290n 0 10n" in lines
    grid = lines[lines.index(".control"):lines.index(".include ../../benches/grid.ctl")]
    assert [line for line in grid if line.startswith("let grid_")] == [
        "let grid_from = vector(3) * 0", "let grid_to = vector(3) * 0", "let grid_to[0] = 80n",
        "let grid_from[1] = 215n", "let grid_to[1] = 225n", "let grid_from[2] = 235n", "let grid_to[2] = 290n"]
    assert lines.index(".include ../../benches/grid.ctl") < lines.index("run")

    print("  measures from the wake at 240 ns, the reads of words 3 and 5, and the waveform")
    assert "let after = 240n" in lines and "let before = 235n" in lines
    assert lines.index("run") < lines.index(".include ../../benches/qtime.ctl")
    assert "compose read_word values 3 5" in lines
    assert "  meas tran clk_edge when v(clk)=half rise=$&edge_count td=$&after" in lines
    assert 'echo "t_wake_collapsed_ns = $&t_wake_collapsed_ns"' in lines
    assert 'echo "first_read_errors = $&first_read_errors"' in lines
    assert "wrdata wake_waveform.txt v(sleep) v(xdut.vddp) v(xdut.pwr_ok) v(ready) v(q0)" in lines
    assert deck.count(".control") == 1 and deck.endswith(".endc\n.end\n")

    print("  configuration")
    toml = (out / "wake.toml").read_text()
    deck_line = next(line for line in toml.splitlines() if line.startswith("deck = "))
    assert os.path.samefile(os.path.join(ROOT, deck_line.split('"')[1]), out / "wake.sp")
    assert 'name = "wake_waveform"' in toml and 'include = "signoff/fusarow.toml"' in toml


@pytest.mark.parametrize("start, reason", [
    ("VSLEEPTIMED ", "VSLEEPTIMED"), ("VDIS ", "VDIS"), ("SDIS ", "SDIS"), ("VPHASE1 ", "VPHASE1"),
    (".param sleep_one=", ".param sleep_one="), (".param checker=1", "checker"), (".include macro.inc", "macro.inc"),
    (".tran ", ".tran"), ("VGRID ", "VGRID"), (".control", ".control")])
def test_wake_bench_missing_line(tmp_path, start, reason):
    print(f"writing the short wake deck from a deck without its line {start.strip()}")
    lines = [line for line in SOURCE.splitlines() if not line.startswith(start)]
    source = wake_project(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(PlotError, match=re.escape(reason)):
        plot_datasheet.write_wake_bench(str(source), str(tmp_path / "out"))
    assert not (tmp_path / "out" / "wake.sp").exists()


@pytest.mark.parametrize("change, reason", [
    (("VDIS discharge", "VDROP discharge"), "VDIS"),
    (("VDIS discharge", "VDIS discharge 0 0\nVDIS discharge"), "2 lines"),
    (("RGRID grid 0 1meg", "RGRID grid 0 1meg\nBPHASE x 0 V = {wake_one}"), "first sleep")])
def test_wake_bench_changed_line(tmp_path, change, reason):
    print(f"writing the short wake deck from a deck with {change[1].splitlines()[-1]!r}")
    source = wake_project(tmp_path, SOURCE.replace(*change))
    with pytest.raises(PlotError, match=reason):
        plot_datasheet.write_wake_bench(str(source), str(tmp_path / "out"))


def test_wake_bench_missing_include(tmp_path):
    print("writing the short wake deck without benches/qtime.ctl beside it")
    source = wake_project(tmp_path)
    (tmp_path / "benches" / "qtime.ctl").unlink()
    with pytest.raises(PlotError, match="qtime.ctl: missing"):
        plot_datasheet.write_wake_bench(str(source), str(tmp_path / "out"))
    assert not (tmp_path / "out" / "wake.sp").exists()


# whole script

def test_main_missing_input(tmp_path, capsys):
    print("running the script on an empty signoff folder")
    status = plot_datasheet.main(["plot_datasheet.py", str(tmp_path), str(tmp_path), "--doc", str(tmp_path)])
    assert status == 1
    assert "values.csv: missing" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
