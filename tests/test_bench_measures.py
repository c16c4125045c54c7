"""Bench measures on known waveforms"""
import re

import pytest

from bench_deck import SUPPLY, pulses, pwl, run_deck, settle

BITS = 8


def step(start, level_before, level_after, at):
    """A 50 ps edge from one level to the other at the given time."""
    return [(0, start), (at, level_before), (at + 0.05, level_after)]


# input sequence
PIN_LOADS = [f"R{pin} {pin}_src 0 1meg" for pin in
             ["clk", "en", "we", "speed", "sleep", "rst_n"] + [f"a{i}" for i in range(5)] + [f"d{i}" for i in range(BITS)]]


def sequence_control(probes):
    """Two accesses in slots 0 and 2 with an idle slot between, then the pin levels at the probe times."""
    control = ["let first_edge = 10n", "let period = 10n",
               "compose cycle_slot values 0 2", "compose cycle_we values 1 0",
               "compose cycle_address values 5 18", "compose cycle_data values 165 0",
               "compose cycle_speed values 0 1", ".include sequence.ctl", "run"]
    for name, (pin, time) in probes.items():
        control.append(f"meas tran {name} find v({pin}_src) at={time}n")
        control.append(f'echo "{name} = ${name}"'.replace(f"${name}", f"$&{name}"))
    return control


def test_sequence_shapes_every_pin(tmp_path):
    probes = {"clk_low": ("clk", 9.9), "clk_high": ("clk", 12), "clk_fell": ("clk", 16), "clk_idle": ("clk", 22),
              "clk_second": ("clk", 32), "clk_mid_edge": ("clk", 10.05),
              "en_before": ("en", 4.9), "en_first": ("en", 8), "en_idle": ("en", 18), "en_second": ("en", 28),
              "en_after": ("en", 38),
              "we_first": ("we", 8), "we_second": ("we", 28), "speed_first": ("speed", 8), "speed_second": ("speed", 28),
              "a0_first": ("a0", 8), "a1_first": ("a1", 8), "a2_first": ("a2", 8), "a4_first": ("a4", 8),
              "a0_second": ("a0", 28), "a1_second": ("a1", 28), "a4_second": ("a4", 28),
              "d0_first": ("d0", 8), "d1_first": ("d1", 8), "d5_first": ("d5", 8), "d7_first": ("d7", 8),
              "d0_second": ("d0", 28), "rst_low": ("rst_n", 1), "rst_high": ("rst_n", 3)}
    figures, log = run_deck(tmp_path, {}, sequence_control(probes), netlist=[".include pins.inc"] + PIN_LOADS)
    high = {"clk_high", "clk_second", "en_first", "en_second", "we_first", "speed_second", "a0_first", "a2_first",
            "a1_second", "a4_second", "d0_first", "d5_first", "d7_first", "rst_high"}
    for name in probes:
        if name == "clk_mid_edge":
            continue
        assert figures[name] == pytest.approx(SUPPLY if name in high else 0, abs=1e-3), (name, log)
    # 100 ps source edges: half way up 50 ps into the edge
    assert figures["clk_mid_edge"] == pytest.approx(SUPPLY / 2, abs=0.01), log


def test_sequence_without_its_data_vector_fails(tmp_path):
    control = [line for line in sequence_control({"clk_high": ("clk", 12)}) if "cycle_data" not in line]
    figures, log = run_deck(tmp_path, {}, control, netlist=[".include pins.inc"] + PIN_LOADS)
    assert re.search(r"(?i)error.*cycle_data", log), log


# read checks
def q_sources(crossings, start_levels):
    """Q bits that start at the given levels and cross at the given times (None: never)."""
    sources = {"clk": pwl([(0, 0), (10, 0), (10.05, SUPPLY)])}
    for bit in range(BITS):
        before = SUPPLY * start_levels[bit]
        after = SUPPLY - before
        at = crossings[bit]
        sources[f"q{bit}"] = pwl([(0, before)] if at is None else step(before, before, after, at))
    return sources


def read_control(accesses, start_checker=0):
    """The read checks over accesses of (write, address, data) at a 10 ns period from 10 ns."""
    writes, addresses, data = zip(*accesses)
    return settle(["let first_edge = 10n", "let period = 10n",
                   "compose cycle_we values " + " ".join(str(int(w)) for w in writes),
                   "compose cycle_address values " + " ".join(map(str, addresses)),
                   "compose cycle_data values " + " ".join(map(str, data)),
                   "let cycles = length(cycle_we)", "let cycle_edge = first_edge + period * vector(cycles)",
                   f"let start_checker = {start_checker}", ".include reads.ctl",
                   'echo "errors = $&errors"', 'echo "reads = $&reads"'])


def held_levels(word):
    return [(word >> bit) & 1 for bit in range(BITS)]


def test_read_of_the_written_word_passes(tmp_path):
    # a write of 0xA5 to word 7 at 10 ns, then its read at 20 ns, strobed at 29 ns
    figures, log = run_deck(tmp_path, q_sources([None] * BITS, held_levels(0xA5)),
                            read_control([(1, 7, 0xA5), (0, 7, 0)]))
    assert figures["errors"] == 0, log
    assert figures["reads"] == 1, log


@pytest.mark.parametrize("wrong_bit", [0, 7])
def test_read_counts_one_wrong_bit(tmp_path, wrong_bit):
    levels = held_levels(0xA5)
    levels[wrong_bit] ^= 1
    figures, log = run_deck(tmp_path, q_sources([None] * BITS, levels), read_control([(1, 7, 0xA5), (0, 7, 0)]))
    assert figures["errors"] == 1, log


def test_read_counts_every_bit_of_the_inverse(tmp_path):
    figures, log = run_deck(tmp_path, q_sources([None] * BITS, held_levels(0x5A)),
                            read_control([(1, 7, 0xA5), (0, 7, 0)]))
    assert figures["errors"] == 8, log


def test_read_expects_the_checkerboard_where_it_starts_so(tmp_path):
    # word 2 is row 1, column 0 of each bit: all ones in the checkerboard, all zeros otherwise
    sources = q_sources([None] * BITS, held_levels(0xFF))
    checker, log = run_deck(tmp_path, sources, read_control([(0, 2, 0), (0, 2, 0)], start_checker=1))
    zeros, log_zeros = run_deck(tmp_path, sources, read_control([(0, 2, 0), (0, 2, 0)], start_checker=0))
    assert checker["errors"] == 0, log
    assert zeros["errors"] == 16, log_zeros


def test_q_must_hold_through_a_later_write(tmp_path):
    # Q shows 0x0F through the read at 10 ns, then falls to 0x00 at 25 ns during the write
    sources = q_sources([None] * BITS, held_levels(0x0F))
    for bit in range(4):
        sources[f"q{bit}"] = pwl(step(SUPPLY, SUPPLY, 0, 25))
    figures, log = run_deck(tmp_path, sources, read_control([(1, 3, 0x0F), (0, 3, 0), (1, 9, 0x00)]))
    # the read at 20 ns strobes at 29 ns, after the fall, so it counts four wrong bits, and the
    # write at 30 ns strobes at 39 ns and counts the same four against the held word
    assert figures["errors"] == 8, log


def test_read_of_a_missing_q_node_fails(tmp_path):
    sources = q_sources([None] * BITS, held_levels(0x00))
    del sources["q3"]
    figures, log = run_deck(tmp_path, sources, read_control([(0, 0, 0), (0, 0, 0)]))
    assert re.search(r"(?i)error.*q3", log), log


# access time
def access_control(after):
    return settle([f"let after = {after}n", "meas tran clk_rise when v(clk)=half rise=1", ".include qtime.ctl",
                   "let t_fast_ns = (q_last - clk_rise) * 1e9", 'echo "t_fast_ns = $&t_fast_ns"'])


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
    sources = q_sources([12.0] * BITS, [0] * BITS)
    sources["q2"] = pwl([(0, 0), (5, 0), (5.05, SUPPLY), (12, SUPPLY), (12.05, 0)])
    figures, log = run_deck(tmp_path, sources, access_control(10))
    assert figures["t_fast_ns"] == pytest.approx(2.0, abs=0.02), log


def test_a_bit_that_never_moves_fails_the_time(tmp_path):
    crossings = [11.0] * BITS
    crossings[5] = None
    figures, log = run_deck(tmp_path, q_sources(crossings, [0] * BITS), access_control(10))
    assert figures["t_fast_ns"] > 1e8, log


# sequence edges and precharge gaps
def gap_control():
    lines = ["let wl_half = v(xdut.wl15) - half", "let sae_half = v(xdut.sae) - half",
             "let pre_half = v(xdut.pre_n) - half",
             "let pre_after_wl_ns = 1e3", "let pre_after_sae_ns = 1e3", "let pre_before_wl_ns = 1e3"]
    for after in (5, 25):
        lines += [f"let after = {after}n", ".include edges.ctl", f"let wl_sae_{after} = wl_sae_ns"]
    return settle(lines + ['echo "pre_after_wl_ns = $&pre_after_wl_ns"', 'echo "pre_after_sae_ns = $&pre_after_sae_ns"',
                           'echo "pre_before_wl_ns = $&pre_before_wl_ns"', 'echo "wl_sae_fast = $&wl_sae_5"',
                           'echo "wl_sae_slow = $&wl_sae_25"'])


def sequence_sources(wl_fall, sae_fall, pre_fall):
    """Two accesses: PRE_N high from 6 and 26 ns, WL from 6.5 and 26.5 ns, SAE from 6.8 and 27.1 ns."""
    return {"xdut.pre_n": pulses((6, pre_fall[0]), (26, pre_fall[1])),
            "xdut.wl15": pulses((6.5, wl_fall[0]), (26.5, wl_fall[1])),
            "xdut.sae": pulses((6.8, sae_fall[0]), (27.1, sae_fall[1]))}


def test_precharge_gaps_take_the_worse_access(tmp_path):
    sources = sequence_sources(wl_fall=(8.0, 28.0), sae_fall=(8.2, 28.4), pre_fall=(8.6, 28.5))
    figures, log = run_deck(tmp_path, sources, gap_control())
    # first access: 0.6 and 0.4 ns; second: 0.5 and 0.1 ns
    assert figures["pre_after_wl_ns"] == pytest.approx(0.5, abs=0.01), log
    assert figures["pre_after_sae_ns"] == pytest.approx(0.1, abs=0.01), log
    assert figures["pre_before_wl_ns"] == pytest.approx(0.5, abs=0.01), log
    assert figures["wl_sae_fast"] == pytest.approx(0.3, abs=0.01), log
    assert figures["wl_sae_slow"] == pytest.approx(0.6, abs=0.01), log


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


def test_a_missing_sae_node_fails(tmp_path):
    sources = sequence_sources(wl_fall=(8.0, 28.0), sae_fall=(8.2, 28.4), pre_fall=(8.6, 28.5))
    del sources["xdut.sae"]
    figures, log = run_deck(tmp_path, sources, gap_control())
    assert re.search(r"(?i)error.*xdut\.sae|sae.*not available", log), log


# accesses run
def runs_control():
    return settle(["let runs_from = 5n", ".include runs.ctl", 'echo "accesses_run = $&accesses_run"'])


def test_every_done_pulse_after_the_start_counts(tmp_path):
    # one pulse before the start, three after it
    sources = {"xdut.done": pulses((2, 3), (8, 9), (15, 16.5), (30, 31))}
    figures, log = run_deck(tmp_path, sources, runs_control())
    assert figures["accesses_run"] == 3, log


def test_a_done_that_stays_high_counts_once(tmp_path):
    sources = {"xdut.done": pulses((8, 35))}
    figures, log = run_deck(tmp_path, sources, runs_control())
    assert figures["accesses_run"] == 1, log


def test_no_done_pulse_counts_none(tmp_path):
    sources = {"xdut.done": pwl([(0, 0)])}
    figures, log = run_deck(tmp_path, sources, runs_control())
    assert figures["accesses_run"] == 0, log


def test_a_missing_done_node_fails(tmp_path):
    figures, log = run_deck(tmp_path, {"other": pwl([(0, 0)])}, runs_control())
    assert "accesses_run" not in figures, log
    assert re.search(r"(?i)error.*xdut\.done|done.*not available|no such vector", log), log


# self-timed cycle
def cycle_control(after):
    return settle([f"let after = {after}n", "meas tran clk_rise when v(clk)=half rise=1 td=$&after",
                   ".include cycle.ctl", 'echo "cycle_ns = $&cycle_ns"'])


def test_cycle_runs_from_the_edge_to_ready_returning(tmp_path):
    # CLK crosses half supply at 10.025 ns, READY falls at 11 ns and returns at 18.125 ns
    sources = {"clk": pulses((10, 15)), "ready": pwl([(0, SUPPLY), (11, SUPPLY), (11.05, 0), (18.1, 0), (18.15, SUPPLY)])}
    figures, log = run_deck(tmp_path, sources, cycle_control(10))
    assert figures["cycle_ns"] == pytest.approx(8.1, abs=0.01), log


def test_cycle_ignores_a_ready_rise_before_the_edge(tmp_path):
    # READY also rises at 5 ns, and a second access's edge at 25 ns comes after the one judged
    sources = {"clk": pulses((10, 15), (25, 30)),
               "ready": pwl([(0, 0), (5, 0), (5.05, SUPPLY), (11, SUPPLY), (11.05, 0), (14.1, 0), (14.15, SUPPLY),
                             (26, SUPPLY), (26.05, 0), (33.1, 0), (33.15, SUPPLY)])}
    figures, log = run_deck(tmp_path, sources, cycle_control(10))
    assert figures["cycle_ns"] == pytest.approx(4.1, abs=0.01), log
    figures, log = run_deck(tmp_path, sources, cycle_control(25))
    assert figures["cycle_ns"] == pytest.approx(8.1, abs=0.01), log


def test_ready_that_never_returns_fails_the_cycle(tmp_path):
    sources = {"clk": pulses((10, 15)), "ready": pwl([(0, SUPPLY), (11, SUPPLY), (11.05, 0)])}
    figures, log = run_deck(tmp_path, sources, cycle_control(10))
    assert figures["cycle_ns"] > 1e8, log


def test_a_missing_ready_node_fails(tmp_path):
    figures, log = run_deck(tmp_path, {"clk": pulses((10, 15))}, cycle_control(10))
    assert figures["cycle_ns"] > 1e8, log
    assert re.search(r"(?i)no such vector as 'v\(ready\)'", log), log
