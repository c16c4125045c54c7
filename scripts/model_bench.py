#!/usr/bin/env python3
"""Model bench"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = {"m40": -40.0, "27": 27.0, "85": 85.0}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
STAGES = ["t_clk_capture_ns", "t_capture_wlen_ns", "t_wlen_wl_ns", "t_wl_sae_fast_ns", "t_wl_sae_slow_ns",
          "t_sae_latch_ns", "t_latch_q_ns", "t_wl_off_ns", "t_done_clear_ns"]
WAKE = ["t_vddp_ramp_ns", "t_replica_cycle_ns", "t_handshake_ns"]
INCLUDE = re.compile(r"\s*\.inc(?:lude)?\s+(\S+)\s*", re.IGNORECASE)
INCLUDE_DEPTH = 8
ABSTOL_UA = 1e-6  # ngspice's default abstol of 1 pA
LEAKAGE = ["i_cell_ua", "i_replica_ua", "i_powergate_ua", "i_sequencer_ua", "i_senseamp_ua", "i_colio_ua",
           "i_rowdec_ua"]


class BenchError(Exception):
    pass


def spice_number(text):
    """A SPICE number with an optional scale suffix (1.5f, 2e-15, 3meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    value, unit = float(match.group(1)), match.group(2).lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if unit.startswith(suffix):
            return value * SUFFIXES[suffix]
    if unit:
        raise BenchError(f"unknown scale in {text!r}")
    return value


def subckt_block(netlist, name):
    """Lines of one .subckt, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise BenchError(f"no complete .subckt {name} in the netlist")


def wire_loads(netlist, name="array"):
    """Capacitance on each port of the extracted array, coupling counted to ground (farads)."""
    block = subckt_block(netlist, name)
    ports = block[0].split()[2:]
    loads = {port: 0.0 for port in ports}
    capacitors = 0
    for line in block[1:-1]:
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) < 4:
            raise BenchError(f"unparsed capacitor: {line}")
        capacitors += 1
        value = spice_number(words[3].split("=")[-1])
        for node in words[1:3]:
            if node in loads:
                loads[node] += value
    if capacitors == 0:
        raise BenchError(f"the {name} in the netlist holds no capacitors, so it is not the extracted layout")
    return loads


def wire_load_lines(loads):
    lines = ["* extracted wire capacitance of each array line, written by scripts/model_bench.py"]
    for port, value in loads.items():
        if port.startswith(("BL", "WL")):
            lines.append(f"CW{port} {port} VSS {value:.6e}")
    return "\n".join(lines) + "\n"


def figures(log):
    """Every name = number line of a log; a figure printed twice must agree."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"unparsed figure line: {line.strip()}")
        name = match.group(1)
        if name in found and found[name] != value:
            raise BenchError(f"{name} printed twice with different values")
        found[name] = value
    return found


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def joined_lines(text):
    """Lines of a netlist with each continuation line joined to the line above."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def include_file(name, here, folder):
    """The file that an .include names, beside the including file or in the run folder but not in both."""
    name = name.strip("\"'")
    places = [Path(name)] if Path(name).is_absolute() else [here / name, folder / name]
    found = sorted({place.resolve() for place in places if place.is_file()})
    if not found:
        raise BenchError(f"include {name} is neither in {here} nor in the run folder {folder}")
    if len(found) > 1:
        raise BenchError(f"include {name} is both in {here} and in the run folder {folder}")
    return found[0]


def expand_includes(text, here, folder, depth=0):
    """The text with each .include replaced by the file that it names, so that the deck stands alone."""
    if depth > INCLUDE_DEPTH:
        raise BenchError(f"includes nest deeper than {INCLUDE_DEPTH} levels below {here}")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.fullmatch(line)
        if match is None:
            lines.append(line)
            continue
        path = include_file(match.group(1), here, folder)
        lines.append(f"* {line.strip()} from {path}")
        lines.append(expand_includes(path.read_text(), path.parent, folder, depth + 1))
    return "\n".join(lines)


def kit_cells(texts, defined):
    """Kit standard cells used by the decks and not defined in the netlist, from the kit's SPICE file."""
    used = set()
    for text in texts:
        for line in joined_lines(text):
            words = line.split()
            if words and words[0][0] in "Xx":
                cell = [word for word in words[1:] if "=" not in word][-1]
                if cell.startswith("sg13g2_"):
                    used.add(cell)
    wanted = sorted(used - defined)
    if not wanted:
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not library.is_file():
        raise BenchError(f"the kit's cell file {library} is missing")
    text = library.read_text()
    return "\n".join("\n".join(subckt_block(text, cell)) for cell in wanted) + "\n"


def defined_cells(netlist):
    return {line.split()[1] for line in netlist.splitlines() if line.lower().startswith(".subckt ")}


def header_at(header, temp):
    """The corner's header with its temperature replaced."""
    lines = [line for line in header.splitlines() if not line.lower().startswith(".temp")]
    if len(lines) == len(header.splitlines()):
        raise BenchError("the header has no .temp line")
    return "\n".join(lines + [f".temp {temp:g}"]) + "\n"


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist_text = netlist.read_text()
        self.netlist = netlist
        self.defined = defined_cells(self.netlist_text)
        if not os.environ.get("SPICE_USERINIT_DIR"):
            raise BenchError("SPICE_USERINIT_DIR is not set, so ngspice would load no device models")

    def run(self, deck, temp, tag):
        source = ROOT / "benches" / f"{deck}.sp"
        title, rest = source.read_text().split("\n", 1)
        body = expand_includes(rest, source.parent, self.folder)
        extra = kit_cells([body], self.defined)
        text = f"{title} at {temp:g} C\n" + header_at(self.header, temp) + f".include {self.netlist}\n" + extra + body
        path = self.folder / f"{tag}.sp"
        path.write_text(text)
        print(f"model_bench: running {deck} at {temp:g} C", flush=True)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{tag}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {deck} at {temp:g} C (see {tag}.log)")
        for line in log.splitlines():
            if "Total analysis time" in line or "Total elapsed time" in line:
                print(f"model_bench: {deck} at {temp:g} C: {line.strip()}", flush=True)
        found = figures(log)
        if found.get("errors", 0) != 0:
            raise BenchError(f"{deck} at {temp:g} C read {found['errors']:g} wrong bits")
        return found


def leakage_parameters(runner, header_on=True):
    """Block leakage at each temperature, and the header's turn-on where the model needs it."""
    values = {}
    names = LEAKAGE + (["t_header_on_ns"] if header_on else [])
    for suffix, temp in TEMPERATURES.items():
        found = require(runner.run("model_leak", temp, f"leak_{suffix}"), names, f"model_leak at {temp:g} C")
        for name, value in found.items():
            # Raise a current below the solver's absolute tolerance (1 pA) to that tolerance, because
            # its sign and size there are noise and the temperature fit is taken on a log scale.
            if name.startswith("i_") and value < ABSTOL_UA:
                print(f"model_bench: {name} at {temp:g} C is {value:.3g} uA, below 1 pA, taken as 1 pA")
                value = ABSTOL_UA
            values[f"{name}_{suffix}"] = value
    return values


def write_parameters(path, values, corner):
    lines = [f"# Model parameters at corner {corner}, written by scripts/model_bench.py from its block simulations"]
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def icarus(folder, top, files, plusargs):
    image = folder / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(ROOT / f) for f in files]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)] + plusargs, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log or "$finish" not in log:
        raise BenchError(f"the model run {top} failed:\n{log}")
    return figures(log)


def error_pct(model, transistors):
    if transistors <= 0:
        raise BenchError(f"transistor access time {transistors:g} ns is not a time")
    return abs(model - transistors) / transistors * 100.0


def model(runner, folder, corner, temp):
    values = {}
    corner_suffix = next((suffix for suffix, t in TEMPERATURES.items() if t == temp), None)
    if corner_suffix is None:
        raise BenchError(f"the corner's temperature {temp:g} C is not one of the model's fit points")

    # Simulate the blocks
    for suffix, at in TEMPERATURES.items():
        deck = "model_path" if suffix == corner_suffix else "model_wake"
        found = runner.run(deck, at, f"path_{suffix}")
        if suffix == corner_suffix:
            values.update(require(found, STAGES + ["pwr_ok_trip"], f"{deck} at {at:g} C"))
            path_fast = require(found, ["t_path_fast_ns"], deck)["t_path_fast_ns"]
        for name, value in require(found, WAKE, f"{deck} at {at:g} C").items():
            values[f"{name}_{suffix}"] = value
    values.update(leakage_parameters(runner))

    # Run the model on them
    parameters = folder / "model_parameters.txt"
    write_parameters(parameters, values, corner)
    print(f"model_bench: wrote {parameters}", flush=True)
    records = folder / "records"
    records.mkdir(exist_ok=True)
    found = icarus(folder, "model_tb", ["model/fusarow.sv", "benches/model_tb.sv", "rtl/sequencer.sv",
                                        "build/rtl/sg13g2_stdcell_functional.v", "build/rtl/sg13g2_udp.v"],
                   [f"+params={parameters}", f"+temp={temp:g}", f"+records={records}"])
    names = ["model_errors", "access_fast_model_ns", "access_slow_model_ns", "access_fast_equation_ns",
             "access_slow_equation_ns", "ready_model_ns", "ready_equation_ns", "wake_model_ns"]
    names += [f"ready_model_ns_{suffix}" for suffix in TEMPERATURES]
    names += [f"sleep_model_ua_{suffix}" for suffix in TEMPERATURES]
    result = require(found, names, "model_tb")
    if result["model_errors"] != 0:
        raise BenchError(f"the model read {result['model_errors']:g} wrong words")

    # Read once on the whole macro
    transistors = require(runner.run("model_read", temp, "read"), ["t_read_fast_ns"], "model_read")["t_read_fast_ns"]

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"access_fast_path_ns = {path_fast:.6g}")
    print(f"access_fast_transistor_ns = {transistors:.6g}")
    print(f"access_fast_error_pct = {error_pct(result['access_fast_model_ns'], transistors):.4g}")


def sleep(runner, folder, corner, temp):
    values = leakage_parameters(runner, header_on=False)
    parameters = folder / "model_parameters.txt"
    write_parameters(parameters, values, corner)
    found = icarus(folder, "model_sleep_tb", ["model/fusarow.sv", "benches/model_sleep_tb.sv"],
                   [f"+params={parameters}", f"+temp={temp:g}"])
    names = [f"sleep_model_ua_{suffix}" for suffix in TEMPERATURES] + ["sleep_model_ua"]
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, value in require(found, names, "model_sleep_tb").items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sleep", action="store_true", help="leakage and the model's sleep current only")
    args = parser.parse_args()
    try:
        environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "TEMP", "CORNER")}
        missing = [name for name, value in environment.items() if not value]
        if missing:
            raise BenchError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set; run this through signoff")
        folder = Path(environment["DIR"])
        netlist = Path(environment["NETLIST"])
        header = Path(environment["HEADER"]).read_text()
        runner = Runner(folder, header, netlist)
        temp = float(environment["TEMP"])
        if args.sleep:
            sleep(runner, folder, environment["CORNER"], temp)
        else:
            (folder / "wire_loads.inc").write_text(wire_load_lines(wire_loads(runner.netlist_text)))
            model(runner, folder, environment["CORNER"], temp)
    except (BenchError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
