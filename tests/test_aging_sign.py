"""Aging sign tests"""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import gen_margin_decks  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")

# constant-current threshold at 100 nA times W/L
NMOS_CURRENT = 100e-9 * 0.30 / 0.13
PMOS_CURRENT = 100e-9 * 0.15 / 0.45


@pytest.fixture(scope="module")
def thresholds(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("aging")

    # load the PSP model before the netlist is read
    with open(folder / ".spiceinit", "w") as handle:
        handle.write(f"osdi {KIT}/osdi/psp103.osdi\n")

    # fill in the kit path, currents and shifts
    deck = open(os.path.join(ROOT, "tests", "cases", "margins_aging_sign.sp")).read()
    deck = (deck.replace("PDK_MODELS", f"{KIT}/models")
            .replace("NMOS_CURRENT", f"{NMOS_CURRENT:.6e}")
            .replace("PMOS_CURRENT", f"{PMOS_CURRENT:.6e}")
            .replace("NMOS_SHIFT", str(gen_margin_decks.AGING_SHIFT["nmos"]))
            .replace("PMOS_SHIFT", str(gen_margin_decks.AGING_SHIFT["pmos"])))
    (folder / "aging.sp").write_text(deck)

    print("running ngspice on the aging-sign deck")
    result = subprocess.run(["ngspice", "-b", "aging.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith("vt"):
            values[parts[0].strip()] = float(parts[1])
    assert len(values) == 4, result.stdout
    print(values)
    return values


def test_nmos_shift_raises_threshold_by_30mv(thresholds):
    print("nmos: threshold rises by 30 mV")
    assert thresholds["vtn_fresh"] > 0.1
    shift = thresholds["vtn_aged"] - thresholds["vtn_fresh"]
    assert shift == pytest.approx(0.030, abs=0.002)


def test_pmos_shift_raises_threshold_magnitude_by_30mv(thresholds):
    print("pmos: threshold magnitude rises by 30 mV")
    assert thresholds["vtp_fresh"] < -0.1
    shift = abs(thresholds["vtp_aged"]) - abs(thresholds["vtp_fresh"])
    assert shift == pytest.approx(0.030, abs=0.002)


def test_both_shifts_are_30mv_in_size():
    print("the decks shift each device by 30 mV")
    for kind in ("nmos", "pmos"):
        assert abs(gen_margin_decks.AGING_SHIFT[kind]) == pytest.approx(0.030)
