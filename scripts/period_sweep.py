#!/usr/bin/env python3
"""Least CLK period sweep"""
import argparse
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/fusarow.toml"
STEP_NS = 0.5
RUNS = 8

# first period tried at each corner, a little above the access's own cycle there
START_NS = {"tt": 6.0, "ss": 8.0, "ff": 5.0, "sf": 7.0, "fs": 7.0}


def judge(output):
    """Rows that signoff reports as not met in one run's output, or the reason it could not judge."""
    rows = [line for line in output.splitlines() if line.startswith("row ")]
    if not rows:
        raise ValueError("no row in the run's output")
    failed = [line.split(",")[0][4:] for line in rows if ", met" not in line]
    voided = [line for line in output.splitlines() if line.startswith("access ") and "error:" in line.lower()]
    return failed + (["run voided"] if voided else [])


def search(run, start, step=STEP_NS, runs=RUNS):
    """Walk the period down from start while runs pass, or up until one does, at most runs times.

    Returns the least passing period (None if none passed), the failing period next below it, and every
    (period, missed rows) tried. The walk assumes that a period that passes passes at every longer one.
    """
    tried = []
    period = start
    going_down = None
    for _ in range(runs):
        missed = run(period)
        tried.append((period, missed))
        passed = not missed
        if going_down is None:
            going_down = passed
        if going_down and not passed:
            return period + step, period, tried
        if not going_down and passed:
            return period, period - step, tried
        period = round(period - step if going_down else period + step, 3)
        if period <= 0:
            break
    if going_down:
        return tried[-1][0], None, tried
    return None, None, tried


def figures(output):
    """The figures that the access bench printed in one run, as text."""
    for line in output.splitlines():
        if line.startswith("access ") and "t_fast_ns=" in line:
            keep = ("t_fast_ns", "t_slow_ns", "split_slow_mv", "wl_sae_ratio", "accesses_run", "errors")
            pairs = [item.strip() for item in line.split(":", 1)[1].split(",")]
            return ", ".join(pair for pair in pairs if pair.split("=")[0] in keep)
    return "no figures"


def sweep_corner(corner, out, results):
    """Run the access bench at one corner over the walk, one ngspice run at a time."""
    log = []

    def run(period):
        folder = out / corner / f"{period:.1f}"
        command = ["signoff", "sim", CONFIG, "access", "--corner", corner, "--samples", "0", "-j", "1",
                   "--at", f"clk_period={period}n", "--out", str(folder)]
        print(f"period_sweep: {corner} at {period:.1f} ns", flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = done.stdout + done.stderr
        (out / corner).mkdir(parents=True, exist_ok=True)
        (out / corner / f"{period:.1f}.log").write_text(output)
        missed = judge(output)
        if done.returncode != 0 and not missed:
            missed = [f"signoff exit {done.returncode}"]
        log.append((period, figures(output)))
        print(f"period_sweep: {corner} at {period:.1f} ns: {'passed' if not missed else 'missed ' + ', '.join(missed)}",
              flush=True)
        return missed

    try:
        least, failing, tried = search(run, START_NS[corner])
        results[corner] = (least, failing, tried, log)
    except ValueError as error:
        results[corner] = (None, None, [], log + [(None, f"cannot judge: {error}")])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/period")
    parser.add_argument("--corner", action="append", choices=sorted(START_NS))
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    corners = arguments.corner or list(START_NS)

    # run every corner's walk side by side
    results = {}
    threads = [threading.Thread(target=sweep_corner, args=(corner, out, results)) for corner in corners]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    # write the record
    lines = ["| Corner | Least period (ns) | Next step down (ns) | Runs |", "|---|---|---|---|"]
    status = 0
    for corner in corners:
        least, failing, tried, log = results[corner]
        steps = "; ".join(f"{period} ns {'passed' if not missed else 'missed ' + ', '.join(missed)}"
                          for period, missed in tried)
        lines.append(f"| {corner} | {least if least is not None else 'not found'} | "
                     f"{failing if failing is not None else ''} | {steps} |")
        status |= least is None
    lines += ["", "Figures of each run:"]
    for corner in corners:
        for period, text in results[corner][3]:
            lines.append(f"- {corner} at {period} ns: {text}")
    record = out / "least_period.md"
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"period_sweep: wrote {record}")
    return status


if __name__ == "__main__":
    sys.exit(main())
