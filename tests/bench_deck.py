"""Small ngspice decks around the bench includes"""
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
SUPPLY = 1.2


def pwl(points):
    return "PWL(" + " ".join(f"{time}n {volts}" for time, volts in points) + ")"


def pulses(*windows):
    """Pulses high over the given (rise, fall) windows, 50 ps edges."""
    points = [(0, 0)]
    for rise, fall in windows:
        points += [(rise, 0), (rise + 0.05, SUPPLY), (fall, SUPPLY), (fall + 0.05, 0)]
    return pwl(points)


def settle(control):
    """Run first, then define half supply as the benches do."""
    return ["run", "let supply = v(vbench)[0]", "let half = 0.5 * supply"] + control


def run_deck(tmp_path, sources, control, stop=40, netlist=(), tran=None, title="bench measure test"):
    """Run ngspice on the sources and the control lines beside copies of the bench includes."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    for include in list(BENCHES.glob("*.ctl")) + [BENCHES / "pins.inc"]:
        shutil.copy(include, tmp_path / include.name)
    lines = [title, f".param vdd={SUPPLY}", "VBENCH vbench 0 {vdd}"] + list(netlist)
    for name, text in sources.items():
        label = name.replace(".", "_")
        lines += [f"V{label} {name} 0 {text}", f"R{label} {name} 0 1meg"]
    lines += [tran or f".tran 10p {stop}n", ".control", "set num_threads=1"] + control + [".endc", ".end"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    print(f"{title}: running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                figures[name] = float(value)
            except ValueError:
                pass
    return figures, done.stdout + done.stderr
