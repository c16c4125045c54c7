"""Datasheet plot reader tests"""
import os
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
* Generated by scripts/gen_benches.py; edit the script, not this file.
.include ../ip/fusarow.sp
.include array_contents.inc
* discharge switch on VDDP during the second sleep only
VDIS discharge 0 PWL(0 0 1100.0n 0 1100.1n 1 2060.0n 1 2060.1n 0)
VPHASE1 phase1 0 PWL(0 0 40.0n 0 40.1n 1 1080.0n 1 1080.1n 0)
VPHASE2 phase2 0 PWL(0 0 1080.0n 0 1080.1n 1)
VSLEEPPWL sleep_pwl 0 PWL(0 0 40.000n 0 40.100n 1 1040.000n 1 1040.100n 0 1080.000n 0 1080.100n 1 2080.000n 1 2080.100n 0)
.save v(clk) v(q0)
.tran 50p 2120.0n 0 1n
.control
run
.endc
.end
"""


def test_wake_bench(tmp_path):
    print("writing the short wake deck from a small source deck")
    source = tmp_path / "benches" / "wake.sp"
    source.parent.mkdir()
    source.write_text(SOURCE)
    plot_datasheet.write_wake_bench(str(source), str(tmp_path / "out"))
    deck = (tmp_path / "out" / "wake.sp").read_text()
    assert "VSLEEPPWL sleep_pwl 0 PWL(0 0 40.0n 0 40.1n 1 240.0n 1 240.1n 0)" in deck
    assert "VPHASE1 phase1 0 PWL(0 0)\n" in deck
    assert ".tran 50p 290.0n 0 1n" in deck
    assert "1080" not in deck and "2060" not in deck
    assert ".include ../benches/array_contents.inc" in deck
    assert deck.count(".control") == 1 and "wrdata wake_waveform.txt v(sleep) v(xdut.vddp) v(xdut.pwr_ok) v(ready) v(q0)" in deck
    assert 'deck = "' in (tmp_path / "out" / "wake.toml").read_text()


def test_wake_bench_changed_source(tmp_path):
    print("writing the short wake deck from a source without its VDDP switch")
    source = tmp_path / "wake.sp"
    source.write_text(SOURCE.replace("VDIS discharge", "VDROP discharge"))
    with pytest.raises(PlotError, match="VDIS"):
        plot_datasheet.write_wake_bench(str(source), str(tmp_path / "out"))


# whole script

def test_main_missing_input(tmp_path, capsys):
    print("running the script on an empty signoff folder")
    status = plot_datasheet.main(["plot_datasheet.py", str(tmp_path), str(tmp_path), "--doc", str(tmp_path)])
    assert status == 1
    assert "values.csv: missing" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
