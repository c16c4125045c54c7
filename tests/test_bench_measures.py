"""Bench measures on known waveforms"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gen_benches  # noqa: E402

SUPPLY = 1.2


def pwl(points):
    return "PWL(" + " ".join(f"{time}n {volts}" for time, volts in points) + ")"


def step(start, level_before, level_after, at):
    """A 50 ps edge from one level to the other at the given time."""
    return [(0, start), (at, level_before), (at + 0.05, level_after)]


def run_deck(tmp_path, sources, control, stop=40):
    """Run ngspice on the sources and the bench's control lines, return the printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = ["bench measure test", f"VBENCH vbench 0 {SUPPLY}"]
    lines += [f"V{name} {name} 0 {text}" for name, text in sources.items()]
    lines += [f"R{name} {name} 0 1meg" for name in sources]
    lines += [f".tran 10p {stop}n", ".control", "set num_threads=1", "run",
              "let half = 0.5 * v(vbench)[0]", "let errors = 0"] + control + [".endc", ".end"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    print(f"test_bench_measures: running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                figures[name] = float(value)
            except ValueError:
                pass
    return figures, done.stdout + done.stderr


def q_sources(crossings, start_levels):
    """Q bits that start at the given levels and cross at the given times (None: never)."""
    sources = {"clk": pwl([(0, 0), (10, 0), (10.05, SUPPLY)])}
    for bit in range(gen_benches.BITS):
        before = SUPPLY * start_levels[bit]
        after = SUPPLY - before
        at = crossings[bit]
        sources[f"q{bit}"] = pwl([(0, before)] if at is None else step(before, before, after, at))
    return sources


def access_control(bench_cycle_edge):
    bench = gen_benches.Bench("test")
    bench.edge = lambda cycle: bench_cycle_edge
    bench.q_time(0, "fast")
    return bench.control + ['echo "t_fast_ns = $&fast_ns"']


def test_access_time_takes_the_last_bit(tmp_path):
    crossings = [11.0, 11.2, 11.4, 11.5, 11.1, 11.3, 11.6, 11.05]
    figures, log = run_deck(tmp_path, q_sources(crossings, [0, 1] * 4), access_control(10))
    # clock crosses half supply at 10.025 ns, the last bit at 11.625 ns
    assert figures["t_fast_ns"] == pytest.approx(1.6, abs=0.02), log


def test_access_time_with_the_last_bit_first(tmp_path):
    crossings = [11.6, 11.2, 11.4, 11.5, 11.1, 11.3, 11.0, 11.05]
    figures, log = run_deck(tmp_path, q_sources(crossings, [1, 0] * 4), access_control(10))
    assert figures["t_fast_ns"] == pytest.approx(1.6, abs=0.02), log


def test_access_time_ignores_moves_before_the_edge(tmp_path):
    sources = q_sources([12.0] * gen_benches.BITS, [0] * gen_benches.BITS)
    sources["q2"] = pwl([(0, 0), (5, 0), (5.05, SUPPLY), (12, SUPPLY), (12.05, 0)])
    figures, log = run_deck(tmp_path, sources, access_control(10))
    assert figures["t_fast_ns"] == pytest.approx(2.0, abs=0.02), log


def test_a_bit_that_never_moves_fails_the_time(tmp_path):
    crossings = [11.0] * gen_benches.BITS
    crossings[5] = None
    figures, log = run_deck(tmp_path, q_sources(crossings, [0] * gen_benches.BITS), access_control(10))
    assert figures["t_fast_ns"] > 1e8, log


def read_control(expect, at):
    bench = gen_benches.Bench("test")
    bench.check_q(at, expect, "r")
    return bench.control + ['echo "errors = $&errors"']


@pytest.mark.parametrize("wrong_bit", [0, 7])
def test_errors_count_one_wrong_bit(tmp_path, wrong_bit):
    levels = [(0xA5 >> bit) & 1 for bit in range(gen_benches.BITS)]
    levels[wrong_bit] ^= 1
    figures, log = run_deck(tmp_path, q_sources([None] * gen_benches.BITS, levels), read_control(0xA5, 20))
    assert figures["errors"] == 1, log


def test_errors_zero_on_the_expected_word(tmp_path):
    levels = [(0x3C >> bit) & 1 for bit in range(gen_benches.BITS)]
    figures, log = run_deck(tmp_path, q_sources([None] * gen_benches.BITS, levels), read_control(0x3C, 20))
    assert figures["errors"] == 0, log


def test_errors_count_every_bit_of_the_inverse(tmp_path):
    levels = [((0x3C ^ 0xFF) >> bit) & 1 for bit in range(gen_benches.BITS)]
    figures, log = run_deck(tmp_path, q_sources([None] * gen_benches.BITS, levels), read_control(0x3C, 20))
    assert figures["errors"] == 8, log


def test_a_missing_q_node_gives_no_figure(tmp_path):
    sources = q_sources([None] * gen_benches.BITS, [0] * gen_benches.BITS)
    del sources["q3"]
    figures, log = run_deck(tmp_path, sources, read_control(0x00, 20))
    # ngspice goes on after the failed measure, so the error line is what voids the run
    assert re.search(r"(?i)error.*r_q3", log), log


def test_checkerboard_alternates_neighbours():
    for word in range(gen_benches.WORDS):
        row, column = gen_benches.row_of(word), gen_benches.column_of(word, 0)
        data = gen_benches.checkerboard(word)
        assert data in (0x00, 0xFF)
        assert (data & 1) == (row + column) % 2
    assert gen_benches.checkerboard(0) != gen_benches.checkerboard(1)
    assert gen_benches.checkerboard(0) != gen_benches.checkerboard(2)


def gap_control():
    bench = gen_benches.Bench("test")
    bench.sequence_edges("fast", 5)
    bench.sequence_edges("slow", 25)
    bench.precharge_gaps("fast", "slow")
    return bench.control + ['echo "pre_after_wl_ns = $&pre_after_wl_ns"', 'echo "pre_after_sae_ns = $&pre_after_sae_ns"',
                            'echo "pre_before_wl_ns = $&pre_before_wl_ns"', 'echo "wl_sae_fast = $&fast_wl_sae_ns"']


def pulses(*windows):
    """Pulses high over the given (rise, fall) windows, 50 ps edges."""
    points = [(0, 0)]
    for rise, fall in windows:
        points += [(rise, 0), (rise + 0.05, SUPPLY), (fall, SUPPLY), (fall + 0.05, 0)]
    return pwl(points)


def sequence_sources(wl_fall, sae_fall, pre_fall):
    """Two accesses: PRE_N high from 6 and 26 ns, WL from 6.5 and 26.5 ns, SAE from 6.8 and 27.1 ns."""
    return {"xdut.pre_n": pulses((6, pre_fall[0]), (26, pre_fall[1])),
            "xdut.wl15": pulses((6.5, wl_fall[0]), (26.5, wl_fall[1])),
            "xdut.sae": pulses((6.8, sae_fall[0]), (27.1, sae_fall[1]))}


def test_precharge_gaps_take_the_worse_access(tmp_path):
    sources = sequence_sources(wl_fall=(8.0, 28.0), sae_fall=(8.2, 28.4), pre_fall=(8.6, 28.5))
    figures, log = run_deck(tmp_path, sources, gap_control())
    # fast: 0.6 and 0.4 ns; slow: 0.5 and 0.1 ns
    assert figures["pre_after_wl_ns"] == pytest.approx(0.5, abs=0.01), log
    assert figures["pre_after_sae_ns"] == pytest.approx(0.1, abs=0.01), log
    assert figures["pre_before_wl_ns"] == pytest.approx(0.5, abs=0.01), log
    assert figures["wl_sae_fast"] == pytest.approx(0.3, abs=0.01), log


def test_precharge_gaps_with_the_worse_access_first(tmp_path):
    sources = sequence_sources(wl_fall=(8.0, 28.0), sae_fall=(8.5, 28.2), pre_fall=(8.7, 28.9))
    figures, log = run_deck(tmp_path, sources, gap_control())
    assert figures["pre_after_wl_ns"] == pytest.approx(0.7, abs=0.01), log
    assert figures["pre_after_sae_ns"] == pytest.approx(0.2, abs=0.01), log


def test_precharge_before_the_word_line_falls_is_negative(tmp_path):
    sources = sequence_sources(wl_fall=(8.0, 28.0), sae_fall=(8.2, 28.4), pre_fall=(7.7, 28.5))
    figures, log = run_deck(tmp_path, sources, gap_control())
    assert figures["pre_after_wl_ns"] == pytest.approx(-0.3, abs=0.01), log
    assert figures["pre_after_sae_ns"] == pytest.approx(-0.5, abs=0.01), log


def ready_control():
    bench = gen_benches.Bench("test")
    bench.control += ["let ready_order = 1", "let wake_cycle = 1"]
    bench.ready_check("one", 2, 39)
    return bench.control + ['echo "ready_order = $&ready_order"', 'echo "wake_cycle = $&wake_cycle"']


def wake_sources(done, ready_at, rwloff_low=(), pre_high=()):
    sources = {"xdut.done": pulses(*done), "xdut.rwloff": pwl([(0, SUPPLY)]), "xdut.pre_n": pulses(*pre_high),
               "ready": pwl([(0, 0)] if ready_at is None else step(0, 0, SUPPLY, ready_at))}
    if rwloff_low:
        (fall, rise), = rwloff_low
        sources["xdut.rwloff"] = pwl([(0, SUPPLY), (fall, SUPPLY), (fall + 0.05, 0), (rise, 0), (rise + 0.05, SUPPLY)])
    return sources


def test_ready_after_a_replica_cycle_passes(tmp_path):
    sources = wake_sources(done=[(10, 11)], ready_at=12, rwloff_low=[(9, 10.5)], pre_high=[(8.5, 10.8)])
    figures, log = run_deck(tmp_path, sources, ready_control())
    assert figures["ready_order"] == 1, log
    assert figures["wake_cycle"] == 1, log


def test_ready_while_done_is_high_fails_the_order(tmp_path):
    sources = wake_sources(done=[(10, 13)], ready_at=12)
    figures, log = run_deck(tmp_path, sources, ready_control())
    assert figures["ready_order"] == 0, log
    assert figures["wake_cycle"] == 1, log


def test_ready_while_precharge_is_off_fails_the_order(tmp_path):
    sources = wake_sources(done=[(10, 11)], ready_at=12, pre_high=[(8.5, 12.5)])
    figures, log = run_deck(tmp_path, sources, ready_control())
    assert figures["ready_order"] == 0, log


def test_ready_while_rwl_is_on_fails_the_order(tmp_path):
    sources = wake_sources(done=[(10, 11)], ready_at=12, rwloff_low=[(9, 12.5)])
    figures, log = run_deck(tmp_path, sources, ready_control())
    assert figures["ready_order"] == 0, log


def test_done_only_after_ready_fails_the_cycle(tmp_path):
    sources = wake_sources(done=[(14, 15)], ready_at=12)
    figures, log = run_deck(tmp_path, sources, ready_control())
    assert figures["wake_cycle"] == 0, log
    assert figures["ready_order"] == 1, log


def test_ready_that_never_rises_fails_the_order(tmp_path):
    sources = wake_sources(done=[(10, 11)], ready_at=None)
    figures, log = run_deck(tmp_path, sources, ready_control())
    assert figures["ready_order"] == 0, log


def test_a_missing_done_node_gives_an_error(tmp_path):
    sources = wake_sources(done=[(10, 11)], ready_at=12)
    del sources["xdut.done"]
    figures, log = run_deck(tmp_path, sources, ready_control())
    # the figures keep their starting value of 1, so the error line is what voids the run
    assert re.search(r"(?i)error.*xdut\.done", log), log
