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
    # READY returns when DONE clears, 0.6 + 0.3 ns after the fast read's DONE, with no handshake
    assert found["ready_after_read_ns"] == pytest.approx(0.5 + 0.4 + 0.6 + 0.7 + 0.6 + 0.3)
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


# deck includes
def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_includes_resolve_beside_their_file_then_in_the_run_folder(tmp_path):
    print("test_model: nested includes beside the including file and in the run folder")
    benches, folder = tmp_path / "benches", tmp_path / "run"
    folder.mkdir()
    write(benches, "outer.inc", "* outer\n.include inner.ctl\n.include loads.inc\n")
    write(benches, "inner.ctl", "* inner\nlet x = 1\n")
    write(tmp_path, "ip/top.sp", "* top\nXB a b VDD VSS sg13g2_buf_4\n")
    write(folder, "loads.inc", "* loads\nC1 a 0 1f\n")
    text = model_bench.expand_includes("R1 a 0 1\n.include outer.inc\n.INCLUDE ../ip/top.sp\n", benches, folder)
    lines = text.splitlines()
    assert [line for line in lines if not line.startswith("*")] == ["R1 a 0 1", "let x = 1", "C1 a 0 1f",
                                                                      "XB a b VDD VSS sg13g2_buf_4"]
    assert not any(line.lower().startswith(".include") for line in lines)
    assert f"from {folder / 'loads.inc'}" in text


def test_a_missing_include_stops_the_run(tmp_path):
    benches, folder = tmp_path / "benches", tmp_path / "run"
    folder.mkdir()
    write(benches, "outer.inc", "* outer\n.include absent.inc\n")
    with pytest.raises(model_bench.BenchError, match="absent.inc"):
        model_bench.expand_includes(".include outer.inc\n", benches, folder)
    with pytest.raises(model_bench.BenchError, match="nowhere.ctl"):
        model_bench.expand_includes(".include nowhere.ctl\n", benches, folder)
    with pytest.raises(model_bench.BenchError):
        model_bench.expand_includes(f".include {tmp_path / 'none.inc'}\n", benches, folder)


def test_an_include_in_both_places_or_in_a_loop_stops_the_run(tmp_path):
    benches, folder = tmp_path / "benches", tmp_path / "run"
    write(benches, "loads.inc", "* stale\n")
    write(folder, "loads.inc", "* fresh\n")
    with pytest.raises(model_bench.BenchError, match="both"):
        model_bench.expand_includes(".include loads.inc\n", benches, folder)
    write(benches, "self.inc", "* loop\n.include self.inc\n")
    with pytest.raises(model_bench.BenchError, match="nest"):
        model_bench.expand_includes(".include self.inc\n", benches, folder)


def test_kit_cells_come_from_included_and_continued_lines(tmp_path, monkeypatch):
    print("test_model: kit cells named in included text and on continuation lines")
    library = tmp_path / model_bench.KIT_CELLS
    library.parent.mkdir(parents=True)
    library.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n.subckt sg13g2_buf_4 X A VDD VSS\n.ends\n"
                       ".subckt sg13g2_buf_8 X A VDD VSS\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = "XA x a vdd 0\n+ sg13g2_buf_4\nXB y b vdd 0 sg13g2_buf_1\nXC z c vdd 0 rowdec\n"
    cells = model_bench.kit_cells([text], {"rowdec", "sg13g2_buf_1"})
    assert ".subckt sg13g2_buf_4" in cells
    assert "sg13g2_buf_1" not in cells and "sg13g2_buf_8" not in cells
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(model_bench.BenchError):
        model_bench.kit_cells([text], set())


@pytest.mark.parametrize("deck", ["model_path", "model_wake", "model_read", "model_leak"])
def test_every_model_deck_resolves_its_includes(tmp_path, deck):
    print(f"test_model: includes of {deck}")
    (tmp_path / "wire_loads.inc").write_text(model_bench.wire_load_lines(model_bench.wire_loads(NETLIST)))
    source = ROOT / "benches" / f"{deck}.sp"
    text = model_bench.expand_includes(source.read_text(), source.parent, tmp_path)
    assert text.startswith("Fusarow model")
    assert not any(line.lower().startswith(".include") for line in text.splitlines())
    assert ("wire_loads.inc from" in text) == (deck in ("model_path", "model_wake"))


# deck include writer
def writer():
    import gen_model_decks
    return gen_model_decks


def test_written_includes_match_the_top_level():
    print("test_model: benches/model_*.inc against scripts/gen_model_decks.py and ip/fusarow.sp")
    for name, text in writer().includes((ROOT / "ip" / "fusarow.sp").read_text()).items():
        assert (ROOT / "benches" / name).read_text() == text, f"{name} is stale; run make"


def test_partial_array_keeps_the_far_row_and_the_far_bit():
    lines = writer().partial_array()
    cells = [line for line in lines if line.startswith("XR")]
    assert len(cells) == 2 * (16 + 2 * 15)
    assert "XR15C0L BL0 WL15 xr15c0_q xr15c0_qb VDDA VSS halfcell" in cells
    assert "XR0C14R BLB14 WL0 xr0c14_qb xr0c14_q VDDA VSS halfcell" in cells
    assert not any(line.startswith("XR0C13") or line.startswith("XR14C0") for line in cells)
    # word 31 (row 15, odd column) holds zeros and word 30 ones, as the path deck reads them
    assert ".ic v(xr15c1_q)=0 v(xr15c1_qb)={vdda}" in lines
    assert ".ic v(xr15c0_q)={vdda} v(xr15c0_qb)=0" in lines
    assert ".ic v(xr14c14_q)=0 v(xr14c14_qb)={vdda}" in lines


def test_array_path_ports_follow_the_array_instance():
    top = writer().top_level((ROOT / "ip" / "fusarow.sp").read_text(), "array_path")
    instance = next(line for line in top if line.startswith("XARRAY "))
    assert instance.split()[-1] == "array_path"
    inc = model_bench.joined_lines((ROOT / "benches" / "model_path.inc").read_text())
    subckt = next(line for line in inc if line.startswith(".subckt array_path"))
    assert subckt.split()[2:] == instance.split()[1:-1]


TOP = """.subckt fusarow CLK VDD VDDA VSS
XSEQ CLK HDR_S VDD VSS sequencer
XBHDR HDR HDR_S {supply} VSS sg13g2_buf_4
""" + "".join(f"XBROW{i} ROW{i} ROW{i}_S VDD VSS sg13g2_buf_1\n" for i in range(8)) + """XARRAY BL0 WL0 VDDA VSS array
.ends fusarow
"""


def test_drivers_follow_the_supply_of_the_top_level():
    gen = writer()
    assert "XBHDR hdr hdr_s vdd_seq 0 sg13g2_buf_4" in gen.drivers(TOP.format(supply="VDD"))
    assert "XBHDR hdr hdr_s vddp 0 sg13g2_buf_4" in gen.drivers(TOP.format(supply="VDDP"))
    assert gen.top_level(TOP.format(supply="VDD"), "array_path")[-2] == "XARRAY BL0 WL0 VDDA VSS array_path"


@pytest.mark.parametrize("netlist", [TOP.format(supply="VDDA"), TOP.format(supply="VDD").replace("XBROW", "XCROW"),
                                     TOP.format(supply="VDD").replace("XARRAY", "XRAM"),
                                     TOP.format(supply="VDD").replace(".ends fusarow\n", "")])
def test_writer_refuses_an_unexpected_top_level(netlist):
    gen = writer()
    with pytest.raises(SystemExit):
        gen.includes(netlist)


# wake-up steps and the sleep stimulus
def run_control(tmp_path, sources, control, stop=20, includes=("model_wake.ctl",), netlist=()):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    for name in includes:
        shutil.copy(ROOT / "benches" / name, tmp_path / name)
    lines = ["model measure test", ".param vdd=1.2", "VBENCH vbench 0 {vdd}"] + list(netlist)
    for name, text in sources.items():
        label = name.replace(".", "_")
        lines += [f"V{label} {name} 0 {text}", f"R{label} {name} 0 1meg"]
    lines += [f".tran 10p {stop}n", ".control", "set num_threads=1"] + control + [".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    return model_bench.figures(done.stdout), done.stdout + done.stderr


def edges(*points):
    """PWL from (time in ns, volts) corners."""
    return "PWL(" + " ".join(f"{time}n {volts}" for time, volts in points) + ")"


def wake_sources(done):
    return {"sleep": edges((0, 1.2), (10, 1.2), (10.1, 0)), "xdut.hdr": edges((0, 1.2), (10.2, 1.2), (10.3, 0)),
            "xdut.vddp": edges((0, 0.1), (10.25, 0.1), (11.25, 1.2)), "xdut.pwr_ok": edges((0, 0), (11, 0), (11.1, 1.2)),
            "xdut.done": done, "ready": edges((0, 0), (14, 0), (14.1, 1.2))}


WAKE_CONTROL = ["run", "let supply = @vbench[dc]", "let sleep_end = 10n", ".include model_wake.ctl"]


def test_wake_steps_on_known_edges(tmp_path):
    print("test_model: wake-up steps from known SLEEP, HDR, PWR_OK, DONE and READY edges")
    done = edges((0, 0), (12.2, 0), (12.3, 1.2))
    figures, log = run_control(tmp_path, wake_sources(done), WAKE_CONTROL)
    # every edge crosses half supply midway, 50 ps after its start
    assert figures["t_vddp_ramp_ns"] == pytest.approx(11.05 - 10.25, abs=2e-3), log
    # DONE's rise is the first time step above half supply, at most one 10 ps step late
    assert figures["t_replica_cycle_ns"] == pytest.approx(12.25 - 11.05, abs=0.012), log
    assert figures["t_handshake_ns"] == pytest.approx(14.05 - 12.25, abs=0.012), log
    assert figures["t_ready_ns"] == pytest.approx(14.05 - 10.05, abs=2e-3), log
    assert figures["pwr_ok_trip"] == pytest.approx((0.1 + 1.1 * 0.8) / 1.2, abs=2e-3), log
    assert figures["vddp_start_v"] == pytest.approx(0.1, abs=1e-3), log


def test_wake_takes_the_done_rise_after_a_pulse_across_pwr_ok(tmp_path):
    done = edges((0, 0), (10.8, 0), (10.9, 1.2), (11.4, 1.2), (11.5, 0), (12.6, 0), (12.7, 1.2))
    figures, log = run_control(tmp_path, wake_sources(done), WAKE_CONTROL)
    assert figures["t_replica_cycle_ns"] == pytest.approx(12.65 - 11.05, abs=0.012), log
    assert figures["t_handshake_ns"] == pytest.approx(14.05 - 12.65, abs=0.012), log


def test_wake_ignores_edges_before_sleep_ends(tmp_path):
    sources = wake_sources(edges((0, 0), (12.2, 0), (12.3, 1.2)))
    sources["xdut.pwr_ok"] = edges((0, 0), (3, 0), (3.1, 1.2), (5, 1.2), (5.1, 0), (11, 0), (11.1, 1.2))
    figures, log = run_control(tmp_path, sources, WAKE_CONTROL)
    assert figures["t_vddp_ramp_ns"] == pytest.approx(0.8, abs=2e-3), log


def test_wake_without_a_done_node_prints_no_steps(tmp_path):
    sources = wake_sources(edges((0, 0)))
    del sources["xdut.done"]
    figures, log = run_control(tmp_path, sources, WAKE_CONTROL)
    assert "t_replica_cycle_ns" not in figures and "t_handshake_ns" not in figures, log
    with pytest.raises(model_bench.BenchError):
        model_bench.require(figures, model_bench.WAKE, "model_wake.ctl")


def test_sleep_stimulus_resets_asleep_and_wakes_at_sleep_end(tmp_path):
    print("test_model: SLEEP and RST_N from model_asleep.ctl")
    probes = {"rst_early": ("rst_n_src", 0.45), "rst_late": ("rst_n_src", 0.65), "sleep_early": ("sleep_src", 0.05),
              "sleep_on": ("sleep_src", 9.95), "sleep_mid": ("sleep_src", 10.05), "sleep_off": ("sleep_src", 10.15)}
    control = [".include model_asleep.ctl", "run"]
    for name, (node, time) in probes.items():
        control += [f"meas tran {name} find v({node}) at={time}n", f'echo "{name} = $&{name}"']
    netlist = ["VINrst_n rst_n_src 0 PWL(0 0 2n 0 2.1n {vdd})", "VINsleep sleep_src 0 PWL(0 0)",
               "RRST rst_n_src 0 1meg", "RSLEEP sleep_src 0 1meg"]
    figures, log = run_control(tmp_path, {}, control, stop=12, includes=("model_asleep.ctl",), netlist=netlist)
    assert figures["rst_early"] == pytest.approx(0, abs=1e-6), log
    assert figures["rst_late"] == pytest.approx(1.2, abs=1e-6), log
    assert figures["sleep_early"] == pytest.approx(0.6, abs=1e-3), log
    assert figures["sleep_on"] == pytest.approx(1.2, abs=1e-6), log
    assert figures["sleep_mid"] == pytest.approx(0.6, abs=1e-3), log
    assert figures["sleep_off"] == pytest.approx(0, abs=1e-6), log
