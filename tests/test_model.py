"""Model arithmetic, parameter file and model bench helpers"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_logic.txt"


def run_model_unit(tmp_path, params=None):
    image = tmp_path / "unit.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_unit_tb", "-o", str(image), str(ROOT / "model" / "fusarow.sv"),
                    str(ROOT / "tests" / "model_unit_tb.sv")], check=True)
    args = ["vvp", "-n", str(image)] + ([f"+params={params}"] if params else [])
    return subprocess.run(args, capture_output=True, text=True)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is missing")
def test_model_arithmetic(tmp_path):
    print("test_model: model arithmetic in Icarus")
    result = run_model_unit(tmp_path, PARAMS)
    print(result.stdout)
    assert "failed = 0" in result.stdout
    assert result.stdout.count("pass ") == 13


@pytest.mark.parametrize("content", [None, "t_wl_sae_slow_ns 1.4\n", "t_wl_sae_slow_ns = slow\n",
                                     "t_wl_sae_fast_ns = 0.7\n",
                                     "t_wl_sae_slow_ns = 1.4\nt_wl_sae_slow_ns = 1.5\n"])
def test_parameter_file_faults(tmp_path, content):
    print(f"test_model: parameter file {content!r} must stop the model")
    params = tmp_path / "params.txt"
    if content is not None:
        params.write_text(content)
    result = run_model_unit(tmp_path, params)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert "failed = 0" not in result.stdout


def test_spice_numbers():
    assert model_bench.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert model_bench.spice_number("2e-15") == pytest.approx(2e-15)
    assert model_bench.spice_number("3meg") == pytest.approx(3e6)
    assert model_bench.spice_number("4m") == pytest.approx(4e-3)
    for text in ("", "f", "1.2x", "abc"):
        with pytest.raises(model_bench.BenchError):
            model_bench.spice_number(text)


NETLIST = """* cells
.subckt array BL0 BLB0 WL0 VDDA VSS
C1 BL0 VSS 10f
C2 BL0 WL0 2f
C3 WL0 VSS 5e-15
C4 xr0c0_q BLB0 1f
XR0C0L BL0 WL0 xr0c0_q xr0c0_qb VDDA VSS halfcell
.ends array
"""


def test_wire_loads_count_coupling_once_per_line():
    loads = model_bench.wire_loads(NETLIST)
    assert loads["BL0"] == pytest.approx(12e-15)
    assert loads["WL0"] == pytest.approx(7e-15)
    assert loads["BLB0"] == pytest.approx(1e-15)
    text = model_bench.wire_load_lines(loads)
    assert "CWBL0 BL0 VSS 1.200000e-14" in text
    assert "VDDA" not in text


def test_wire_loads_refuse_a_schematic_or_missing_array():
    with pytest.raises(model_bench.BenchError):
        model_bench.wire_loads(NETLIST.replace("C", "* C"))
    with pytest.raises(model_bench.BenchError):
        model_bench.wire_loads(".subckt rowdec A\n.ends rowdec\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.wire_loads(NETLIST.replace("C1 BL0 VSS 10f", "C1 BL0 VSS"))


def test_figures_and_required_names():
    log = "t_a_ns = 1.5\nnoise line = here\nt_b_ns = 2e-1\n  errors = 0\n"
    found = model_bench.figures(log)
    assert found == {"t_a_ns": 1.5, "t_b_ns": 0.2, "errors": 0.0}
    assert model_bench.require(found, ["t_b_ns", "t_a_ns"], "log") == {"t_b_ns": 0.2, "t_a_ns": 1.5}
    with pytest.raises(model_bench.BenchError):
        model_bench.require(found, ["t_c_ns"], "log")
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("t_a_ns = 1.5\nt_a_ns = 1.6\n")


def test_error_percent_in_both_orders():
    assert model_bench.error_pct(2.3, 2.0) == pytest.approx(15.0)
    assert model_bench.error_pct(2.0, 2.3) == pytest.approx(100 * 0.3 / 2.3)
    assert model_bench.error_pct(4.0, 2.0) == pytest.approx(100.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(2.0, 0.0)


def test_header_temperature():
    header = "* tt\n.lib x mos_tt\n.temp 27\n.param vdd=1.2\n"
    text = model_bench.header_at(header, -40)
    assert ".temp -40" in text and ".temp 27" not in text and ".param vdd=1.2" in text
    with pytest.raises(model_bench.BenchError):
        model_bench.header_at("* tt\n.lib x mos_tt\n", 85)


@pytest.mark.skipif(not (ROOT / "build" / "rtl" / "sg13g2_udp.v").is_file(), reason="run make first")
def test_model_speeds_and_wake_from_a_known_parameter_set(tmp_path):
    print("test_model: the model macro with the logic parameter set at -40 C")
    image = tmp_path / "model.vvp"
    files = ["model/fusarow.sv", "benches/model_tb.sv", "rtl/sequencer.sv", "build/rtl/sg13g2_stdcell_functional.v",
             "build/rtl/sg13g2_udp.v"]
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(image)] + [str(ROOT / f) for f in files],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={PARAMS}", "+temp=-40", f"+records={tmp_path}"],
                            capture_output=True, text=True, check=True)
    found = model_bench.figures(result.stdout)
    # 0.5 + 0.4 + 0.6 + 0.7 or 1.4 + 0.4 + 0.4 ns, and 0.3 + 2.5 + 1.5 + 0.8 ns to READY
    assert found["model_errors"] == 0
    assert found["access_fast_model_ns"] == pytest.approx(3.0)
    assert found["access_slow_model_ns"] == pytest.approx(3.7)
    assert found["access_fast_equation_ns"] == pytest.approx(3.0)
    assert found["ready_model_ns"] == pytest.approx(5.1)
    assert found["ready_model_ns_85"] == pytest.approx(0.25 + 2.0 + 1.1 + 0.6)
    rows = (tmp_path / "sleep_current.csv").read_text().splitlines()
    assert rows[0] == "temp_c,i_sleep_ua" and rows[1].startswith("-40,") and rows[-1].startswith("85,")


def fake_run(records, name, corner, log, record=None):
    folder = records / name / "spec" / "model" / corner
    (folder / "records").mkdir(parents=True)
    (folder / "command.log").write_text(log)
    if record:
        (folder / "records" / record[0]).write_text(record[1])


def test_model_records(tmp_path):
    import model_records
    print("test_model: collecting records from fake model runs")
    fake_run(tmp_path, "ff", "ff", "", ("sleep_current.csv", "temp_c,i_sleep_ua\n85,1.7\n"))
    fake_run(tmp_path, "ss", "ss", "", ("wake_vs_vddp.csv", "vddp_start_frac,ready_ns\n0.00,6.0\n"))
    for supply, fast in (("1.08", 2.5), ("1.2", 2.0), ("1.32", 1.5)):
        fake_run(tmp_path, f"tt_{supply}", f"tt_vdd_{supply}_vdda_{supply}", f"access_fast_model_ns = {fast}\naccess_slow_model_ns = {2 * fast}\n"
                 f"access_fast_transistor_ns = {fast + 0.1}\naccess_fast_error_pct = 4\n")
    model_records.collect(tmp_path)
    rows = (tmp_path / "access_vs_supply.csv").read_text().splitlines()
    assert rows[1] == "1.08,2.5000,5.0000,2.6000,4.0000"
    assert rows[3].startswith("1.32,1.5000,3.0000")
    assert (tmp_path / "sleep_current.csv").read_text().endswith("85,1.7\n")
    (tmp_path / "tt_1.2" / "spec" / "model" / "tt_vdd_1.2_vdda_1.2" / "command.log").write_text(
        "access_fast_model_ns = 2\n")
    with pytest.raises(model_bench.BenchError):
        model_records.collect(tmp_path)


@pytest.mark.skipif(not (ROOT / "build" / "rtl" / "sg13g2_udp.v").is_file(), reason="run make first")
def test_model_refuses_a_negative_step(tmp_path):
    print("test_model: a negative wake-up step must stop the model")
    params = tmp_path / "params.txt"
    params.write_text(PARAMS.read_text().replace("t_replica_cycle_ns_27 = 1.2", "t_replica_cycle_ns_27 = -0.3"))
    image = tmp_path / "model.vvp"
    files = ["model/fusarow.sv", "benches/model_tb.sv", "rtl/sequencer.sv", "build/rtl/sg13g2_stdcell_functional.v",
             "build/rtl/sg13g2_udp.v"]
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(image)] + [str(ROOT / f) for f in files],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}"], capture_output=True, text=True)
    assert "negative" in result.stdout and "model_errors" not in result.stdout
