#!/usr/bin/env python3
"""Model records"""
import sys
from pathlib import Path

from model_bench import BenchError, figures, require

SUPPLIES = ("1.08", "1.2", "1.32")


def run_folder(records, name, where):
    """The run folder of one signoff sim of the model bench (where: the corner and its conditions)."""
    folder = records / name / "spec" / "model" / where
    if not (folder / "command.log").is_file():
        raise BenchError(f"no model run in {folder}")
    return folder


def collect(records):
    records = Path(records)

    # Copy the model's own records at ff and ss
    for name, corner, record in (("ff", "ff", "sleep_current.csv"), ("ss", "ss", "wake_vs_vddp.csv")):
        source = run_folder(records, name, corner) / "records" / record
        if not source.is_file():
            raise BenchError(f"{source} is missing")
        (records / record).write_text(source.read_text())
        print(f"model_records: {record} from the model run at {corner}")

    # Tabulate access time against supply at tt
    lines = ["vdd_v,access_fast_model_ns,access_slow_model_ns,access_fast_transistor_ns,access_fast_error_pct"]
    for supply in SUPPLIES:
        log = (run_folder(records, f"tt_{supply}", f"tt_vdd_{supply}_vdda_{supply}") / "command.log").read_text()
        found = require(figures(log), ["access_fast_model_ns", "access_slow_model_ns", "access_fast_transistor_ns",
                                       "access_fast_error_pct"], f"the model run at tt, {supply} V")
        lines.append(",".join([supply] + [f"{value:.4f}" for value in found.values()]))
    (records / "access_vs_supply.csv").write_text("\n".join(lines) + "\n")
    print(f"model_records: access_vs_supply.csv from the model runs at tt, {', '.join(SUPPLIES)} V")


if __name__ == "__main__":
    try:
        collect(sys.argv[1] if len(sys.argv) > 1 else "build/model/records")
    except (BenchError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
