#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import csv
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from margins import (MarginError, butterfly_snm, column, read_table,  # noqa: E402
                     split_levels, statistics, write_trip)

CORNERS = ("tt", "ss", "ff", "sf", "fs")
ACCESS_ROWS = {"access_fast": "fast", "access_slow": "slow"}
ACCESS_LIMIT_NS = {"fast": 5.0, "slow": 10.0}
RSNM_LIMIT_MV = 40.0
WM_LIMIT_MV = 100.0
SLEEP_LIMIT_UA = 2.0
SLEEP_LIMIT_TEMP_C = 85.0
SIGMAS = 4
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SLEEP_HEADER = ["temp_c", "i_sleep_ua"]
RUN_FOLDER = re.compile(r"^(tt|ss|ff|sf|fs)_vdd_[0-9.]+_sample_([0-9]+)$")

# wake-up waveform bench
WAKE_DATA = "wake_waveform.txt"
WAKE_SIGNALS = (("sleep", "SLEEP"), ("xdut.vddp", "VDDP"), ("xdut.pwr_ok", "PWR_OK"),
                ("ready", "READY"), ("q0", "Q0"))
WAKE_SAVED = ("clk", "sleep", "ready", "vbench", "xdut.vddp", "xdut.pwr_ok") + tuple(f"q{i}" for i in range(8))

# The copy drops the wake bench's first sleep and cuts the collapsed one from 1 us to 200 ns to
# save CPU time. The 100 ohm switch empties VDDP within nanoseconds, so the wake starts from the
# same state.
SLEEP_START_NS = 40.0
DISCHARGE_START_NS = 60.0
DISCHARGE_END_NS = 220.0
WAKE_AT_NS = 240.0
STOP_NS = 290.0
MAX_STEP_NS = 10.0
GRID_WINDOWS_NS = ((0.0, DISCHARGE_START_NS + 20), (DISCHARGE_END_NS - 5, DISCHARGE_END_NS + 5),
                   (WAKE_AT_NS - 5, STOP_NS))
WAKE_READ_WORDS = (3, 5)
SIZE_INCHES = (6.0, 4.0)
DPI = 100


class PlotError(Exception):
    pass


def say(text):
    print(f"plot_datasheet: {text}", flush=True)


def require_file(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")


# signoff table

def read_access(path):
    """Access times in ns by speed and corner, from signoff's values.csv."""
    require_file(path)
    times = {speed: {} for speed in ACCESS_ROWS.values()}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise PlotError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")

    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, _ = fields
        if row not in ACCESS_ROWS:
            continue
        speed = ACCESS_ROWS[row]
        if where not in CORNERS:
            raise PlotError(f"{path}:{number}: {row} at unknown corner {where!r}")
        if unit != "ns":
            raise PlotError(f"{path}:{number}: {row} in {unit!r}, expected ns")
        try:
            time = float(value)
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {value!r}") from None
        if where in times[speed] and times[speed][where] != time:
            raise PlotError(f"{path}:{number}: {row} at {where} given twice")
        times[speed][where] = time

    # require every corner of both rows
    for row, speed in ACCESS_ROWS.items():
        missing = [corner for corner in CORNERS if corner not in times[speed]]
        if missing:
            raise PlotError(f"{path}: no {row} row at {', '.join(missing)}")
    return times


# cell margins

def run_folders(folder):
    """Margin run folders by (corner, sample), in corner order."""
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: missing")
    runs = {}
    for name in sorted(os.listdir(folder)):
        match = RUN_FOLDER.match(name)
        if match:
            runs[(match.group(1), int(match.group(2)))] = os.path.join(folder, name)
    if not runs:
        raise PlotError(f"{folder}: no run folders")
    return dict(sorted(runs.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])))


def snm_cells(folder):
    """Read SNM in mV of every cell, by storage state."""
    states = {}
    for state in ("q0", "q1"):
        path = os.path.join(folder, f"snm_{state}.txt")
        sweep, table = read_table(path)
        cells = sorted({name.split(".")[0] for name in table if name.endswith(".outl")})
        if not cells:
            raise PlotError(f"{path}: no cell outputs")
        states[state] = [1000 * butterfly_snm(sweep, column(table, f"{cell}.outl", path),
                                              column(table, f"{cell}.outr", path)) for cell in cells]
    return states


def wm_cells(folder):
    """Write margin in mV of every cell, by storage state."""
    path = os.path.join(folder, "wm.txt")
    sweep, table = read_table(path)
    bitline = column(table, "bw", path)
    states = {}
    for state, (prefix, stored) in {"q1": ("xa", "q"), "q0": ("xb", "qb")}.items():
        cells = sorted(name.split(".")[0] for name in table
                       if name.startswith(prefix) and name.endswith("." + stored))
        if not cells:
            raise PlotError(f"{path}: no cells of state {state}")
        values = []
        for cell in cells:
            blocks = sorted(split_levels(bitline, sweep, column(table, f"{cell}.{stored}", path)))
            levels = [level for level, _ in blocks]
            grid = [outputs for _, (_, outputs) in blocks]
            trip = write_trip(blocks[0][1][0], levels, grid)

            # count an unwritten cell at the lowest level, as the bench does
            values.append(1000 * (min(levels) if trip is None else trip))
        states[state] = values
    return states


def worst_run(folder, reader, label):
    """The run and state with the least mean - 4 sigma, and that run's cells."""
    worst = None
    for (corner, sample), path in run_folders(folder).items():
        say(f"reading {path}")
        states = reader(path)
        for state, values in states.items():
            summary = statistics(values)
            low = summary["mean"] - SIGMAS * summary["sigma"]
            say(f"  {label} {corner} sample {sample} {state}: {summary['count']} cells, "
                f"mean {summary['mean']:.1f} mV, mean - {SIGMAS} sigma {low:.1f} mV")
            if worst is None or low < worst["low"]:
                worst = {"corner": corner, "sample": sample, "state": state, "low": low, "states": states}
    return worst


# model records

def read_sleep_current(path):
    """Sleep current in uA against temperature in C."""
    require_file(path)
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle)]
    if not rows or [field.strip() for field in rows[0]] != SLEEP_HEADER:
        raise PlotError(f"{path}:1: header is not {','.join(SLEEP_HEADER)}")

    temperatures, currents = [], []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(SLEEP_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(SLEEP_HEADER)}")
        try:
            temperature, current = (float(field) for field in fields)
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {','.join(fields)!r}") from None
        if current <= 0:
            raise PlotError(f"{path}:{number}: sleep current {current:g} uA is not positive")
        temperatures.append(temperature)
        currents.append(current)

    # require the hot end, where the limit is
    if len(temperatures) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    if any(after <= before for before, after in zip(temperatures, temperatures[1:])):
        raise PlotError(f"{path}: temperatures do not rise")
    if temperatures[-1] < SLEEP_LIMIT_TEMP_C:
        raise PlotError(f"{path}: ends at {temperatures[-1]:g} C, below {SLEEP_LIMIT_TEMP_C:g} C")
    return temperatures, currents


# waveform

def read_waveform(path):
    """Time in ns and the plotted signals, from the wake bench's wrdata file."""
    try:
        times, table = read_table(path)
    except MarginError as error:
        raise PlotError(str(error)) from None
    signals = {}
    for name, _ in WAKE_SIGNALS:
        key = next((key for key in (name, f"v({name})") if key in table), None)
        if key is None:
            raise PlotError(f"{path}: no column {name}")
        signals[name] = table[key]
    return [1e9 * time for time in times], signals


def falling_edge(times, values, level, after):
    for index in range(1, len(times)):
        if times[index] > after and values[index - 1] >= level > values[index]:
            return times[index]
    raise PlotError(f"no falling edge through {level:.2f} V after {after:g} ns")


# drawing

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed, so no plot can be drawn") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.pyplot.rcParams.update({"font.size": 8})
    return matplotlib.pyplot


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    say(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_access(times, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    width = 0.38
    positions = range(len(CORNERS))
    for offset, speed, colour in ((-width / 2, "fast", "tab:blue"), (width / 2, "slow", "tab:orange")):
        heights = [times[speed][corner] for corner in CORNERS]
        bars = axes.bar([p + offset for p in positions], heights, width, color=colour, label=f"{speed} read")
        axes.bar_label(bars, fmt="%.2f", fontsize=7)
        axes.axhline(ACCESS_LIMIT_NS[speed], color=colour, linestyle="--",
                     label=f"{speed} limit, {ACCESS_LIMIT_NS[speed]:g} ns")
    axes.set_xticks(list(positions))
    axes.set_xticklabels(CORNERS)
    axes.set_xlabel("corner")
    axes.set_ylabel("access time, CLK to last Q bit (ns)")
    axes.set_ylim(0, 11)
    axes.set_title("Read access time per corner, extracted array")
    axes.legend(loc="upper left", ncol=2)
    save(figure, path)
    plt.close(figure)


def plot_margins(rsnm, wm, path):
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=SIZE_INCHES)
    for axes, worst, limit, name in ((panels[0], rsnm, RSNM_LIMIT_MV, "read SNM"),
                                     (panels[1], wm, WM_LIMIT_MV, "write margin")):
        for state, colour in (("q0", "tab:blue"), ("q1", "tab:orange")):
            axes.hist(worst["states"][state], bins=30, color=colour, alpha=0.55, label=f"stored {state[1]}")
        axes.axvline(limit, color="tab:red", linestyle="--", label=f"limit {limit:g} mV")
        axes.axvline(worst["low"], color="black", linestyle=":",
                     label=f"mean - {SIGMAS}σ {worst['low']:.1f} mV")
        axes.set_xlabel(f"{name} (mV)")
        axes.set_ylabel("cells")
        axes.set_title(f"{name.capitalize()}, {worst['corner']} sample {worst['sample']}")
        axes.legend(loc="upper right", fontsize=6)
    figure.suptitle("Aged cell margins at 1.08 V, worst run, schematic with mismatch", fontsize=9)
    save(figure, path)
    plt.close(figure)


def plot_wake(times, signals, path):
    plt = pyplot()
    wake = falling_edge(times, signals["sleep"], 0.5 * max(signals["sleep"]), WAKE_AT_NS - 5)
    shifted = [time - wake for time in times]
    figure, panels = plt.subplots(len(WAKE_SIGNALS), 1, sharex=True, figsize=SIZE_INCHES)
    for axes, (name, label) in zip(panels, WAKE_SIGNALS):
        axes.plot(shifted, signals[name], linewidth=1)
        axes.set_ylabel(f"{label} (V)", rotation=0, ha="right", va="center")
        axes.set_ylim(-0.1, 1.4)
        axes.set_yticks([0, 1.2])
        axes.grid(True, linewidth=0.3)
    panels[-1].set_xlim(-5, 25)
    panels[-1].set_xlabel("time from SLEEP falling (ns)")
    panels[0].set_title("Wake-up from a collapsed VDDP at tt, extracted array")
    save(figure, path)
    plt.close(figure)


def plot_sleep_current(temperatures, currents, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(temperatures, currents, marker="o", markersize=3, label="model")
    axes.plot([SLEEP_LIMIT_TEMP_C], [SLEEP_LIMIT_UA], marker="v", color="tab:red", linestyle="none",
              label=f"limit {SLEEP_LIMIT_UA:g} µA at {SLEEP_LIMIT_TEMP_C:g} °C")
    axes.axhline(SLEEP_LIMIT_UA, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("sleep current (µA)")
    axes.set_yscale("log")
    axes.set_title("Sleep current against temperature, model")
    axes.legend(loc="upper left")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, path)
    plt.close(figure)


# wake bench writer

def card_index(lines, start, path):
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines start with {start!r}, expected one")
    return found[0]


def replace_card(lines, start, cards, path, comment=None):
    """Put cards in place of the one card that begins with start and its + lines."""
    index = card_index(lines, start, path)
    end = index + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1

    # a new comment replaces the one above the card
    begin = index
    if comment is not None:
        while begin > 0 and lines[begin - 1].startswith("*"):
            begin -= 1
        cards = [comment] + cards
    lines[begin:end] = cards


def project_include(name, benches, folder):
    path = os.path.normpath(os.path.join(benches, name))
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing, included by the wake bench")
    return os.path.relpath(path, folder)


def write_if_changed(path, text):
    # Keep an unchanged file's time, so that make does not run the bench again.
    if os.path.isfile(path):
        with open(path) as handle:
            if handle.read() == text:
                say(f"{path} is unchanged")
                return
    with open(path, "w") as handle:
        handle.write(text)
    say(f"wrote {path}")


def nanoseconds(value):
    return f"{value:g}n"


def wake_netlist(lines, source, benches, folder):
    """The wake deck's cards before .control, cut to one sleep with VDDP discharged."""
    sleep, wake = nanoseconds(SLEEP_START_NS), nanoseconds(WAKE_AT_NS)
    start, end = DISCHARGE_START_NS, DISCHARGE_END_NS

    # require the cards that the short timeline keeps as they are
    for card in (".include ../ip/fusarow.sp", ".include macro.inc", ".include array_contents.inc",
                 ".param checker=1"):
        if lines.count(card) != 1:
            raise PlotError(f"{source}: {lines.count(card)} lines {card!r}, expected one")
    for start_of_card in ("SDIS ", "VGRID "):
        card_index(lines, start_of_card, source)

    # name the one sleep as the deck's second, whose words 3 and 5 are read after it
    replace_card(lines, ".param sleep_one=", [f".param sleep_two={sleep} wake_two={wake}"], source,
                 comment=f"* phases: after reset, and after {WAKE_AT_NS - SLEEP_START_NS:g} ns of sleep "
                 "with VDDP collapsed")
    lines[:] = [line for line in lines if not line.startswith(".csparam ")]
    replace_card(lines, "VPHASE0 ", ["VPHASE0 phase0 0 PWL(0 1 {sleep_two} 1 {sleep_two+0.1n} 0)"], source,
                 comment="* phase windows and the timed sleep, 0 to 1 V")
    replace_card(lines, "VPHASE1 ", ["VPHASE1 phase1 0 PWL(0 0)"], source)
    replace_card(lines, "VPHASE2 ", ["VPHASE2 phase2 0 PWL(0 0 {sleep_two} 0 {sleep_two+0.1n} 1)"], source)
    replace_card(lines, "VSLEEPTIMED ",
                 ["VSLEEPTIMED sleep_timed 0 PWL(0 0 {sleep_two} 0 {sleep_two+0.1n} 1 {wake_two} 1 "
                  "{wake_two+0.1n} 0)"], source)
    replace_card(lines, "VDIS ", [f"VDIS discharge 0 PWL(0 0 {nanoseconds(start)} 0 {nanoseconds(start + 0.1)} 1 "
                                  f"{nanoseconds(end)} 1 {nanoseconds(end + 0.1)} 0)"], source,
                 comment="* bench switch that collapses VDDP during the sleep")

    # save only the plotted and measured signals
    lines[:] = [line for line in lines if not line.startswith(".save ")]
    replace_card(lines, ".tran ", [f".tran 50p {nanoseconds(STOP_NS)} 0 {nanoseconds(MAX_STEP_NS)}"], source,
                 comment=f"* The run ends {STOP_NS - WAKE_AT_NS:g} ns after the wake-up.")
    lines.insert(card_index(lines, ".tran ", source) - 1, ".save " + " ".join(f"v({name})" for name in WAKE_SAVED))

    # refuse a card that still times the first sleep
    for line in lines:
        if not line.startswith("*") and re.search(r"\b(sleep_one|wake_one)\b", line):
            raise PlotError(f"{source}: the short deck would keep {line!r}, which names the first sleep")

    # point the includes at the project
    for index, line in enumerate(lines):
        if line.startswith(".include "):
            name = line.split(None, 1)[1].strip()
            if not os.path.isabs(name):
                lines[index] = f".include {project_include(name, benches, folder)}"

    lines[0] = "Fusarow wake-up waveform from a collapsed VDDP"
    lines.insert(1, f"* Generated by scripts/plot_datasheet.py from {os.path.relpath(source, ROOT)}; "
                 "edit the script, not this file.")
    return lines


def wake_control(benches, folder):
    """Measures of the wake from the collapsed VDDP, and the waveform file."""
    grid = project_include("grid.ctl", benches, folder)
    qtime = project_include("qtime.ctl", benches, folder)
    control = [".control",
               "* 1 ns steps through reset, the sleep entry and the switch closing, where the switch",
               "* opens, and from the wake-up to the end; up to the .tran limit in the sleep",
               f"let grid_from = vector({len(GRID_WINDOWS_NS)}) * 0",
               f"let grid_to = vector({len(GRID_WINDOWS_NS)}) * 0"]
    for window, (start, end) in enumerate(GRID_WINDOWS_NS):
        if start > 0:
            control.append(f"let grid_from[{window}] = {nanoseconds(start)}")
        control.append(f"let grid_to[{window}] = {nanoseconds(end)}")
    control += [f".include {grid}", "run", "let supply = v(vbench)[0]", "let half = 0.5 * supply", ""]

    control += ["* wake-up time: SLEEP falling to the last Q bit of the first read after it; a failed measure",
                "* of the fall leaves it at 0, which fails the time",
                "let sleep_half = v(sleep) - half",
                f"let after = {nanoseconds(WAKE_AT_NS)}",
                f"let before = {nanoseconds(WAKE_AT_NS - 5)}",
                "let sleep_fall = 0",
                "meas tran sleep_fall when sleep_half=0 fall=1 td=$&before",
                f".include {qtime}",
                "let t_wake_collapsed_ns = (q_last - sleep_fall) * 1e9", ""]

    control += ["* checkerboard contents of the 32 words",
                "let word = vector(32)",
                "let parity = floor(word / 2) + word - 2 * floor(word / 2)",
                "let memory = 255 * (parity - 2 * floor(parity / 2))", "",
                "* the two reads after the wake-up, Q strobed 8 ns after each CLK edge",
                "compose read_word values " + " ".join(str(word) for word in WAKE_READ_WORDS),
                "let first_read_errors = 0",
                "let read = 0",
                f"while read lt {len(WAKE_READ_WORDS)}",
                "  let edge_count = read + 1",
                "  let clk_edge = 1",
                "  meas tran clk_edge when v(clk)=half rise=$&edge_count td=$&after",
                "  let strobe = clk_edge + 8n",
                "  let expect = memory[read_word[read]]",
                "  let weight = 1",
                "  foreach bit 0 1 2 3 4 5 6 7",
                "    * each bit starts at the wrong level, which a failed measure keeps",
                "    let wanted = floor(expect / weight) - 2 * floor(expect / (2 * weight))",
                "    let q_level = (1 - wanted) * supply",
                "    meas tran q_level find v(q$bit) at=$&strobe",
                "    let first_read_errors = first_read_errors + ((q_level gt half) ne wanted)",
                "    let weight = 2 * weight",
                "  end",
                "  let read = read + 1",
                "end", ""]

    control += ['echo "t_wake_collapsed_ns = $&t_wake_collapsed_ns"',
                'echo "first_read_errors = $&first_read_errors"',
                "set wr_singlescale", "set wr_vecnames",
                f"wrdata {WAKE_DATA} " + " ".join(f"v({name})" for name, _ in WAKE_SIGNALS),
                "rusage time", "rusage tranpoints", ".endc", ".end"]
    return control


def write_wake_bench(source, folder):
    """Short copy of the wake deck, one sleep with VDDP discharged, and its configuration."""
    require_file(source)
    with open(source) as handle:
        lines = handle.read().splitlines()
    if ".control" not in lines:
        raise PlotError(f"{source}: no .control line")
    benches = os.path.dirname(os.path.abspath(source))
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    # keep the netlist, write the measures afresh
    netlist = wake_netlist(lines[:lines.index(".control")], source, benches, folder)
    deck = os.path.join(folder, "wake.sp")
    write_if_changed(deck, "\n".join(netlist + wake_control(benches, folder)) + "\n")

    # add the bench to the project's configuration
    write_if_changed(os.path.join(folder, "wake.toml"),
                     "# Generated by scripts/plot_datasheet.py: the wake-up waveform bench\n"
                     'include = "signoff/fusarow.toml"\n\n'
                     "[[bench]]\n"
                     'name = "wake_waveform"\n'
                     f'deck = "{os.path.relpath(deck, ROOT)}"\n'
                     "minutes = 30\n")


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots")
    parser.add_argument("signoff", nargs="?", default="build/signoff/fusarow", help="signoff output folder")
    parser.add_argument("records", nargs="?", default="build/model/records", help="model records folder")
    parser.add_argument("--wake", default="build/datasheet/wake-run",
                        help="signoff output folder of the wake_waveform bench")
    parser.add_argument("--doc", default="doc", help="folder of the plots")
    parser.add_argument("--write-wake-bench", metavar="FOLDER",
                        help="write the wake_waveform deck and configuration into FOLDER and stop")
    parser.add_argument("--wake-source", default=os.path.join(ROOT, "benches", "wake.sp"))
    arguments = parser.parse_args(argv[1:])

    try:
        if arguments.write_wake_bench:
            write_wake_bench(arguments.wake_source, arguments.write_wake_bench)
            return 0

        # read everything before drawing anything
        spec = os.path.join(arguments.signoff, "spec")
        values = os.path.join(spec, "values.csv")
        say(f"reading {values}")
        times = read_access(values)
        for speed in ("fast", "slow"):
            say(f"  access {speed}: " + ", ".join(f"{c} {times[speed][c]:.2f} ns" for c in CORNERS))
        rsnm = worst_run(os.path.join(spec, "snm"), snm_cells, "rsnm")
        wm = worst_run(os.path.join(spec, "wm"), wm_cells, "wm")
        say(f"worst rsnm {rsnm['corner']} sample {rsnm['sample']} {rsnm['state']}: {rsnm['low']:.1f} mV")
        say(f"worst wm {wm['corner']} sample {wm['sample']} {wm['state']}: {wm['low']:.1f} mV")
        waveforms = sorted(glob.glob(os.path.join(arguments.wake, "**", WAKE_DATA), recursive=True))
        if len(waveforms) != 1:
            raise PlotError(f"{arguments.wake}: {len(waveforms)} files {WAKE_DATA}, expected one "
                            "(run make wake-waveform)")
        say(f"reading {waveforms[0]}")
        wake_times, signals = read_waveform(waveforms[0])
        currents = os.path.join(arguments.records, "sleep_current.csv")
        say(f"reading {currents}")
        temperatures, sleep = read_sleep_current(currents)
        say(f"  sleep current {sleep[0]:.3g} uA at {temperatures[0]:g} C, {sleep[-1]:.3g} uA at "
            f"{temperatures[-1]:g} C")

        # draw
        plot_access(times, os.path.join(arguments.doc, "access_time.png"))
        plot_margins(rsnm, wm, os.path.join(arguments.doc, "margins.png"))
        plot_wake(wake_times, signals, os.path.join(arguments.doc, "wake_waveform.png"))
        plot_sleep_current(temperatures, sleep, os.path.join(arguments.doc, "sleep_current.png"))
    except (PlotError, MarginError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
