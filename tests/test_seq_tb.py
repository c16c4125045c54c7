# Logic bench tests

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FILES = [
    "benches/seq_tb.sv",
    "benches/seq_tb.sh",
    "model/fusarow.sv",
    "rtl/sequencer.sv",
    "tests/cases/model_params_logic.txt",
    "scripts/build_sequencer.sh",
    "scripts/synth_sequencer.tcl",
    "scripts/spice_view.py",
]


def make_copy(tmp_path, old=None, new=None):
    """Copy what the bench needs, edit the RTL and build its netlist."""
    root = tmp_path / "project"
    for name in FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(os.path.join(ROOT, name), root / name)
    if old is not None:
        rtl = root / "rtl" / "sequencer.sv"
        text = rtl.read_text()
        assert text.count(old) == 1, f"edit target not found once: {old}"
        rtl.write_text(text.replace(old, new))
    print("building the sequencer netlist in", root)
    subprocess.run(["scripts/build_sequencer.sh", "build/rtl"], cwd=root, check=True,
                   capture_output=True, text=True)
    return root


def run_bench(root):
    print("running seq_tb.sh in", root)
    env = dict(os.environ, SIGNOFF_DIR=str(root / "run"))
    return subprocess.run(["benches/seq_tb.sh"], cwd=root, env=env, capture_output=True, text=True)


def figures(output):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", output, re.M)}


def test_clean_sequencer_passes(tmp_path):
    result = run_bench(make_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["failures"] == 0 and found["unknown_outputs"] == 0
    assert found["failures_rtl"] == 0 and found["failures_netlist"] == 0


def test_one_unreset_output_is_counted(tmp_path):
    # Drop the reset of SPD alone, so that exactly one output bit stays unknown in reset and after
    # the wake-up that follows (no access is clocked in between).
    root = make_copy(tmp_path, "      SPD  <= 1'b0;\n", "")
    result = run_bench(root)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["unknown_outputs_rtl"] == 2
    assert found["unknown_outputs_netlist"] == 2
    assert found["unknown_outputs"] == 4
    assert found["failures"] > 0


def test_stale_netlist_fails(tmp_path):
    root = make_copy(tmp_path)
    rtl = root / "rtl" / "sequencer.sv"
    netlist = root / "build" / "rtl" / "sequencer.v"
    stamp = os.stat(netlist).st_mtime
    os.utime(rtl, (stamp + 10, stamp + 10))
    result = run_bench(root)
    assert result.returncode != 0
    assert "older than" in result.stderr


def test_missing_model_fails(tmp_path):
    root = make_copy(tmp_path)
    os.remove(root / "model" / "fusarow.sv")
    result = run_bench(root)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_garbled_parameters_fail(tmp_path):
    root = make_copy(tmp_path)
    params = root / "tests" / "cases" / "model_params_logic.txt"
    params.write_text(params.read_text().replace("t_wlen_wl_ns = 0.6", "t_wlen_wl_ns 0.6"))
    result = run_bench(root)
    assert result.returncode != 0
    assert "did not finish" in result.stderr
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("old, new, message", [
    ("RST_N & ~busy & ~done_i;", "RST_N;", "READY low from the edge until DONE fell"),
    (".C(idle));", ".C((awake | wake_end) & RST_N));",
     "refused with READY low, nothing captured"),
])
def test_early_edges_are_judged(tmp_path, old, new, message):
    # READY held high through the access, or captures that ignore a low READY, must fail the
    # burst of short CLK periods on both views.
    result = run_bench(make_copy(tmp_path, old, new))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["failures_rtl"] > 0 and found["failures_netlist"] > 0
    assert any("FAIL" in line and message in line for line in result.stdout.splitlines())


def test_sleep_during_the_wake_cycle_is_judged(tmp_path):
    # SLEEP that isolates DONE while the replica-only cycle runs holds that cycle open with the
    # header on, which the wake-up sweep must fail on both views.
    result = run_bench(make_copy(tmp_path, "((SLEEP & ~wake_open) | ~PWR_OK", "(SLEEP | ~PWR_OK"))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["failures_rtl"] > 0 and found["failures_netlist"] > 0
    lines = [line for line in result.stdout.splitlines() if "FAIL" in line]
    assert any("into the wake-up: asleep 20 ns later (HDR 0" in line for line in lines)
    assert any("RCLAMP rose with RWLEN 1" in line for line in lines)
