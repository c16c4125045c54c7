#!/usr/bin/env python3
"""Macro bench writer"""
import sys
from pathlib import Path

PERIOD = 10.0      # ns, 100 MHz
EDGE = 0.1         # ns, source edges
FIRST_EDGE = 20.0  # ns, after reset and the wake-up cycle
RESET_END = 2.0    # ns
BITS = 8
WORDS = 32
INPUTS = ["CLK", "EN", "WE", "SPEED", "SLEEP", "RST_N"] + [f"A{i}" for i in range(5)] + [f"D{i}" for i in range(BITS)]


def row_of(word):
    return word >> 1


def column_of(word, bit):
    return 2 * bit + (word & 1)


def checkerboard(word):
    """Word data that puts opposite values in every pair of neighbouring cells."""
    return 0xFF if (row_of(word) + (word & 1)) % 2 else 0x00


class Stimulus:
    """Levels of every input pin against time, as 0/1 steps."""

    def __init__(self):
        self.steps = {pin: [(0.0, 0)] for pin in INPUTS}

    def set(self, pin, time, level):
        if self.steps[pin][-1][1] != level:
            self.steps[pin].append((time, level))

    def word(self, time, address, data):
        for i in range(5):
            self.set(f"A{i}", time, (address >> i) & 1)
        for i in range(BITS):
            self.set(f"D{i}", time, (data >> i) & 1)

    def pwl(self, pin):
        points = []
        for time, level in self.steps[pin]:
            if points:
                points.append(f"{time:.3f}n {points[-1].split()[1]}")
                points.append(f"{time + EDGE:.3f}n {'{vdd}' if level else 0}")
            else:
                points.append(f"0 {'{vdd}' if level else 0}")
        return " ".join(points)


class Bench:
    def __init__(self, title):
        self.title = title
        self.stimulus = Stimulus()
        self.stimulus.set("RST_N", RESET_END, 1)
        self.netlist = []
        self.control = []
        self.saves = {"v(clk)", "v(ready)", "v(vbench)"} | {f"v(q{i})" for i in range(BITS)}
        self.errors = []
        self.reads = 0

    # access cycles
    def edge(self, cycle):
        return FIRST_EDGE + cycle * PERIOD

    def access(self, cycle, address, data=0, write=False, speed=None):
        start = self.edge(cycle) - PERIOD / 2
        self.stimulus.set("EN", start, 1)
        self.stimulus.set("WE", start, int(write))
        if speed is not None:
            self.stimulus.set("SPEED", start, speed)
        self.stimulus.word(start, address, data)
        self.stimulus.set("CLK", self.edge(cycle), 1)
        self.stimulus.set("CLK", self.edge(cycle) + PERIOD / 2, 0)

    def idle(self, cycle):
        self.stimulus.set("EN", self.edge(cycle) - PERIOD / 2, 0)

    def check_q(self, time, data, label):
        """Count the Q bits that differ from data at time."""
        for i in range(BITS):
            name = f"{label}_q{i}"
            self.control.append(f"meas tran {name} find v(q{i}) at={time:.3f}n")
            relation = "lt" if (data >> i) & 1 else "gt"
            self.control.append(f"let errors = errors + ({name} {relation} half)")

    def read(self, cycle, address, expect, speed=None):
        self.access(cycle, address, speed=speed)
        self.reads += 1
        self.check_q(self.edge(cycle) + 0.9 * PERIOD, expect, f"r{cycle}")

    def write(self, cycle, address, data, speed=None):
        self.access(cycle, address, data, write=True, speed=speed)

    def crossing(self, name, node, after_ns):
        """First time after after_ns at which node crosses half supply, or 1 s if it never does."""
        self.control += [f"meas tran {name}_from find v({node}) at={after_ns:.3f}n",
                         f"let {name}_moved = (time gt {after_ns * 1e-9:.6e}) * ((v({node}) gt half) ne ({name}_from gt half))",
                         f"let {name} = minimum(time + (1 - {name}_moved))"]

    def q_time(self, cycle, name):
        """Clock edge to the last Q bit crossing half supply; a bit that never moves gives about 1e9 ns."""
        self.control.append(f"meas tran {name}_clk when v(clk)=half rise=1 td={self.edge(cycle) - 1:.3f}n")
        for i in range(BITS):
            self.crossing(f"{name}_q{i}", f"q{i}", self.edge(cycle))
        self.control.append(f"let {name}_last = {name}_q0")
        for i in range(1, BITS):
            self.control.append(f"let {name}_last = max({name}_last, {name}_q{i})")
        self.control.append(f"let {name}_ns = ({name}_last - {name}_clk) * 1e9")

    def sequence_edges(self, name, edge):
        """Rise and fall of the far word line, SAE and PRE_N after a clock edge (ns)."""
        self.control += [
            "let wl_half = v(xdut.wl15) - half",
            "let sae_half = v(xdut.sae) - half",
            "let pre_half = v(xdut.pre_n) - half",
            f"meas tran {name}_wl_rise when wl_half=0 rise=1 td={edge:.3f}n",
            f"meas tran {name}_sae_rise when sae_half=0 rise=1 td={edge:.3f}n",
            f"meas tran {name}_wl_fall when wl_half=0 fall=1 td={edge:.3f}n",
            f"meas tran {name}_sae_fall when sae_half=0 fall=1 td={edge:.3f}n",
            f"meas tran {name}_pre_rise when pre_half=0 rise=1 td={edge:.3f}n",
            f"meas tran {name}_pre_fall when pre_half=0 fall=1 td={edge:.3f}n",
            f"let {name}_wl_sae_ns = ({name}_sae_rise - {name}_wl_rise) * 1e9",
        ]

    def precharge_gaps(self, one, two):
        """Least time over two accesses from the word line's and SAE's fall to precharge on, and from precharge off to the word line."""
        self.control += [
            f"let pre_after_wl_ns = min({one}_pre_fall - {one}_wl_fall, {two}_pre_fall - {two}_wl_fall) * 1e9",
            f"let pre_after_sae_ns = min({one}_pre_fall - {one}_sae_fall, {two}_pre_fall - {two}_sae_fall) * 1e9",
            f"let pre_before_wl_ns = min({one}_wl_rise - {one}_pre_rise, {two}_wl_rise - {two}_pre_rise) * 1e9",
        ]

    def ready_check(self, name, start, last, cycle=True):
        """At READY's first rise after start (ns), DONE must be low, RWLOFF high and PRE_N low.

        With cycle, DONE must also have been high between start and that rise. Both results
        multiply into ready_order and wake_cycle, which the caller sets to 1 first.
        """
        self.control += [f"let ready_{name}_moved = (time gt {start * 1e-9:.6e}) * (v(ready) gt half)",
                         f"let ready_{name}_first = minimum(time + (1 - ready_{name}_moved))",
                         f"let ready_{name} = min(ready_{name}_first, {last * 1e-9:.6e})"]
        for signal, node in (("done", "done"), ("rwloff", "rwloff"), ("pre", "pre_n")):
            self.control.append(f"meas tran {signal}_{name} find v(xdut.{node}) at=$&ready_{name}")
        self.control.append(f"let ready_order = ready_order * (ready_{name}_first lt {last * 1e-9:.6e})"
                            f" * (done_{name} lt half) * (rwloff_{name} gt half) * (pre_{name} lt half)")
        if cycle:
            self.control += [f"let window_{name} = (time gt {start * 1e-9:.6e}) * (time lt ready_{name})",
                             f"let wake_cycle = wake_cycle * (vecmax(window_{name} * (v(xdut.done) gt half)) gt 0)"]
        self.saves |= {"v(xdut.done)", "v(xdut.rwloff)", "v(xdut.pre_n)"}

    # deck text
    def sources(self):
        lines = ["* supplies through 1 ohm, bench buffers on their own rail",
                 "VBENCH vbench 0 {vdd}",
                 "VVDD vdd_src 0 {vdd}",
                 "RVDD vdd_src vdd 1",
                 "VVDDA vdda_src 0 {vdda}",
                 "RVDDA vdda_src vdda 1",
                 "RVSS vss 0 1",
                 "",
                 "* inputs through kit buffers, 100 ps source edges"]
        for pin in INPUTS:
            node = pin.lower()
            lines.append(f"V{pin} {node}_src 0 PWL({self.stimulus.pwl(pin)})")
            lines.append(f"XIN{pin} {node} {node}_src vbench 0 sg13g2_buf_1")
        return lines

    def macro(self):
        pins = " ".join(p.lower() for p in INPUTS[:6]) + " " + " ".join(f"a{i}" for i in range(5)) + " " + \
            " ".join(f"d{i}" for i in range(BITS)) + " " + " ".join(f"q{i}" for i in range(BITS))
        lines = ["* macro", f"XDUT {pins} ready vdd vdda vss fusarow", "", "* Q loads: a kit buffer input and 20 fF"]
        for i in range(BITS):
            lines.append(f"XQL{i} qload{i} q{i} vbench 0 sg13g2_buf_1")
            lines.append(f"CQ{i} q{i} 0 20f")
        lines.append("XRDYL readyload ready vbench 0 sg13g2_buf_1")
        return lines

    def initial_array(self, contents):
        """.ic on every storage node from a word -> data map."""
        lines = ["* array contents at the start"]
        for word in range(WORDS):
            for bit in range(BITS):
                value = (contents(word) >> bit) & 1
                cell = f"xdut.xarray.xr{row_of(word)}c{column_of(word, bit)}"
                high, low = ("q", "qb") if value else ("qb", "q")
                lines.append(f".ic v({cell}.{high})={{vdda}} v({cell}.{low})=0")
        return lines

    def text(self, stop, extra_netlist=(), head_control=(), max_step=1.0):
        saves = " ".join(sorted(self.saves))
        lines = [self.title, f"* Generated by scripts/gen_benches.py; edit the script, not this file.", "",
                 ".include ../ip/fusarow.sp", ""]
        lines += self.sources() + [""] + self.macro() + [""] + list(self.netlist) + list(extra_netlist)
        lines += ["", f".save {saves}", f".tran 50p {stop:.1f}n 0 {max_step:g}n", "", ".control", "run",
                  "let half = 0.5 * v(vbench)[0]", "let errors = 0"]
        lines += list(head_control) + self.control
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


def march(speed_param=True):
    bench = Bench("Fusarow march: checkerboard and inverse rows")
    bench.netlist += bench.initial_array(lambda word: 0)
    cycle = 0
    for word in range(WORDS):
        bench.write(cycle, word, checkerboard(word))
        cycle += 1
    for word in range(WORDS):
        bench.read(cycle, word, checkerboard(word))
        cycle += 1
    inverse_words = [0, 1, WORDS - 2, WORDS - 1]
    for word in inverse_words:
        bench.write(cycle, word, checkerboard(word) ^ 0xFF)
        cycle += 1
    for word in inverse_words:
        bench.read(cycle, word, checkerboard(word) ^ 0xFF)
        cycle += 1
    bench.idle(cycle)
    text = bench.text(bench.edge(cycle) + 2)
    control = [f"let reads = {bench.reads}", 'echo "errors = $&errors"', 'echo "reads = $&reads"']
    text = text.replace(".endc", "\n".join(control) + "\n.endc")
    # the speed pin follows the row's {speed} parameter
    text = text.replace("VSPEED speed_src 0 PWL(0 0)", "VSPEED speed_src 0 {speed*vdd}")
    return text


def access():
    bench = Bench("Fusarow read access at the farthest cell")
    far, near, other = WORDS - 1, WORDS - 2, 1
    bench.netlist += bench.initial_array(lambda word: 0)
    bench.write(0, far, 0xAA, speed=0)
    bench.write(1, near, 0x55)
    bench.read(2, near, 0x55)
    bench.read(3, far, 0xAA)
    bench.write(4, other, 0x55)
    bench.check_q(bench.edge(4) + 0.9 * PERIOD, 0xAA, "hold")
    bench.read(5, other, 0x55)
    bench.read(6, near, 0x55, speed=1)
    bench.read(7, far, 0xAA)
    bench.idle(8)
    bench.saves |= {"v(xdut.wl15)", "v(xdut.sae)", "v(xdut.pre_n)"} | \
        {f"v(xdut.sat{i})" for i in range(BITS)} | {f"v(xdut.sab{i})" for i in range(BITS)}
    bench.control.append("let hold_errors = 0")
    bench.q_time(3, "fast")
    bench.q_time(7, "slow")
    control = []
    for name, cycle in (("fast", 3), ("slow", 7)):
        edge = bench.edge(cycle)
        bench.sequence_edges(name, edge)
        split = f"{name}_split_mv"
        control.append(f"let {split} = 1e4")
        for i in range(BITS):
            control += [f"meas tran {name}_sat{i} find v(xdut.sat{i}) when sae_half=0 rise=1 td={edge:.3f}n",
                        f"meas tran {name}_sab{i} find v(xdut.sab{i}) when sae_half=0 rise=1 td={edge:.3f}n",
                        f"let {name}_d{i} = abs({name}_sat{i} - {name}_sab{i}) * 1000",
                        f"if {name}_d{i} lt {split}",
                        f"let {split} = {name}_d{i}",
                        "end"]
    control += [
        "let wl_sae_ratio = slow_wl_sae_ns / fast_wl_sae_ns",
        "* the slow speed must give a clearly larger split, else it counts as an access error",
        "let split_gain = slow_split_mv / fast_split_mv",
        "if split_gain lt 1.3",
        "let errors = errors + 1",
        "end",
        'echo "t_fast_ns = $&fast_ns"',
        'echo "t_slow_ns = $&slow_ns"',
        'echo "split_fast_mv = $&fast_split_mv"',
        'echo "split_slow_mv = $&slow_split_mv"',
        'echo "wl_sae_fast_ns = $&fast_wl_sae_ns"',
        'echo "wl_sae_slow_ns = $&slow_wl_sae_ns"',
        'echo "wl_sae_ratio = $&wl_sae_ratio"',
        'echo "split_gain = $&split_gain"',
        'echo "pre_after_wl_ns = $&pre_after_wl_ns"',
        'echo "pre_after_sae_ns = $&pre_after_sae_ns"',
        'echo "pre_before_wl_ns = $&pre_before_wl_ns"',
        'echo "errors = $&errors"',
    ]
    bench.precharge_gaps("fast", "slow")
    bench.control += control
    return bench.text(bench.edge(8) + 2)


def power():
    bench = Bench("Fusarow supply current at 100 MHz, alternating fast reads and writes")
    bench.netlist += bench.initial_array(checkerboard)
    words = [0, 31, 1, 30, 2, 29, 3, 28, 4, 27]
    for cycle, word in enumerate(words):
        if cycle % 2:
            bench.read(cycle, word, checkerboard(word), speed=0 if cycle == 1 else None)
        else:
            bench.write(cycle, word, checkerboard(word) ^ 0xFF, speed=0 if cycle == 0 else None)
    bench.idle(len(words))
    bench.saves |= {"vvdd#branch", "vvdda#branch"}
    start, stop = bench.edge(2), bench.edge(len(words))
    bench.control += [
        "let supply = -i(vvdd) - i(vvdda)",
        f"meas tran supply_mean avg supply from={start:.3f}n to={stop:.3f}n",
        "let i_supply_ua = supply_mean * 1e6",
        'echo "i_supply_ua = $&i_supply_ua"',
        'echo "errors = $&errors"',
    ]
    return bench.text(stop + 2)


SLEEP_START = 45.0      # ns
SLEEP_SETTLE = 20000.0  # ns, VDDP decays for microseconds at ff
SLEEP_MAX_STEP = 10.0   # ns


def sleep():
    bench = Bench("Fusarow sleep current, settled")
    bench.netlist += bench.initial_array(checkerboard)
    bench.write(0, 5, 0x3C, speed=0)
    bench.read(1, 5, 0x3C)
    bench.idle(2)
    bench.stimulus.set("SLEEP", SLEEP_START, 1)
    bench.saves |= {"vvdd#branch", "vvdda#branch", "v(xdut.vddp)"}
    stop = SLEEP_START + SLEEP_SETTLE
    window = 2000.0
    bench.control += [
        "let supply = -i(vvdd) - i(vvdda)",
        f"meas tran sleep_mean avg supply from={stop - window:.3f}n to={stop - 1:.3f}n",
        f"meas tran vddp_end find v(xdut.vddp) at={stop - 1:.3f}n",
        f"meas tran vddp_before find v(xdut.vddp) at={stop - window:.3f}n",
        "let i_sleep_ua = sleep_mean * 1e6",
        f"let vddp_drift_mv_per_us = (vddp_end - vddp_before) * 1000 / {window / 1000:.3f}",
        'echo "i_sleep_ua = $&i_sleep_ua"',
        'echo "vddp_settled_v = $&vddp_end"',
        'echo "vddp_drift_mv_per_us = $&vddp_drift_mv_per_us"',
        'echo "errors = $&errors"',
    ]

    # let the step grow while VDDP decays, since the clock is stopped
    return bench.text(stop, max_step=SLEEP_MAX_STEP)


WAKE_SETUP = 1.0        # ns, READY high to the first CLK edge
SLEEP_TIME = 1000.0     # ns
WAKE_PHASES = [         # (first word, second word) read after each READY rise
    (31, 30),
    (0, 1),
    (3, 5),
]
SLEEP_AFTER_EDGE = 0.1  # ns, the first sleep request follows the second read's CLK edge


def wake():
    bench = Bench("Fusarow wake-up and retention")
    bench.netlist += bench.initial_array(checkerboard)
    sleep_one = 40.0        # phase boundary; the request itself comes just after a read's edge
    wake_one = sleep_one + SLEEP_TIME
    sleep_two = wake_one + 40.0
    wake_two = sleep_two + SLEEP_TIME
    stop = wake_two + 40.0
    bench.stimulus.set("SLEEP", sleep_one, 1)
    bench.stimulus.set("SLEEP", wake_one, 0)
    bench.stimulus.set("SLEEP", sleep_two, 1)
    bench.stimulus.set("SLEEP", wake_two, 0)
    bench.saves |= {"v(sleep)", "v(xdut.vddp)"}

    # clock, enable and address follow READY, so every first edge comes at the least allowed time
    delays = {"r1": WAKE_SETUP, "r6": WAKE_SETUP + 5, "r11": WAKE_SETUP + 10, "r16": WAKE_SETUP + 15, "ren": 0.2,
              "rsleep": WAKE_SETUP + 10 + SLEEP_AFTER_EDGE}
    # the bridge's own delay defaults to 1 ns, which would push every edge 1 ns later than named
    lines = ["* READY copies delayed in XSPICE gates, as 0 to 1 V levels with 50 ps edges",
             "AREADY [ready] [ready_digital] ready_sense",
             ".model ready_sense adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)"]
    for name, delay in delays.items():
        # the sleep request holds past the phase boundary, where the PWL part takes over
        fall = 100.0 if name == "rsleep" else delay
        lines += [f"A{name} ready_digital {name}_digital delay_{name}",
                  f".model delay_{name} d_buffer(rise_delay={delay}n fall_delay={fall}n)"]
    names = list(delays)
    lines += [f"ALEVELS [{' '.join(n + '_digital' for n in names)}] [{' '.join(names)}] levels",
              ".model levels dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)",
              "* phase windows of the bench, 0 to 1 V"]
    bounds = [0.0, sleep_one, sleep_two, stop + 10]
    for which in range(3):
        low, high = bounds[which], bounds[which + 1]
        points = "0 1" if which == 0 else f"0 0 {low:.1f}n 0 {low + 0.1:.1f}n 1"
        if which < 2:
            points += f" {high:.1f}n 1 {high + 0.1:.1f}n 0"
        lines.append(f"VPHASE{which} phase{which} 0 PWL({points})")
        lines.append(f"RPHASE{which} phase{which} 0 1meg")
    clock = "v(vbench) * (v(r1) * (1 - v(r6)) + v(r11) * (1 - v(r16)))"
    second = "v(r6)"

    def driven(pin, expression):
        node = pin.lower()
        return [f"B{pin} {node}_raw 0 V = {expression}", f"R{pin}S {node}_raw {node}_src 1k", f"C{pin}S {node}_src 0 50f"]

    lines.append("* stimulus smoothed before the kit buffers")
    lines += driven("SLEEP", "v(vbench) * (v(phase0) * v(rsleep) + v(sleep_pwl))")
    lines += [f"VSLEEPPWL sleep_pwl 0 PWL({bench.stimulus.pwl('SLEEP').replace('{vdd}', '1')})", "RSLEEPPWL sleep_pwl 0 1meg"]
    lines += driven("CLK", clock)
    lines += driven("EN", "v(vbench) * v(ren) * (1 - v(sleep_src) / v(vbench))")
    for i in range(5):
        terms = []
        for which, (first, last) in enumerate(WAKE_PHASES):
            one, two = (first >> i) & 1, (last >> i) & 1
            if one or two:
                terms.append(f"v(phase{which}) * ({one} * (1 - {second}) + {two} * {second})")
        lines += driven(f"A{i}", "v(vbench) * (" + (" + ".join(terms) or "0") + ")")
    bench.extra = lines

    # collapse VDDP during the second sleep, standing for a sleep long enough to discharge it
    bench.netlist += ["* discharge switch on VDDP during the second sleep only",
                      f"VDIS discharge 0 PWL(0 0 {sleep_two + 20:.1f}n 0 {sleep_two + 20.1:.1f}n 1 {wake_two - 20:.1f}n 1 {wake_two - 19.9:.1f}n 0)",
                      "SDIS xdut.vddp 0 discharge 0 swdischarge",
                      ".model swdischarge sw vt=0.5 vh=0.1 ron=100 roff=1e12"]

    control = ["let edge_count = 0"]
    wakes = [("start", 0.0), ("one", wake_one), ("two", wake_two)]
    for which, (name, sleep_end) in enumerate(wakes):
        first, last = WAKE_PHASES[which]
        for index, word in enumerate((first, last)):
            edge = 2 * which + index + 1
            expect = checkerboard(word)
            control += [f"meas tran edge{edge} when v(clk)=half rise={edge}",
                        f"let strobe = edge{edge} + 8e-9",
                        f"let errors_{edge} = 0"]
            for i in range(BITS):
                relation = "lt" if (expect >> i) & 1 else "gt"
                control += [f"meas tran w{edge}_q{i} find v(q{i}) at=$&strobe",
                            f"let errors_{edge} = errors_{edge} + (w{edge}_q{i} {relation} half)"]
            control.append(f"let errors = errors + errors_{edge}")
        if which:
            control += ["let sleep_half = v(sleep) - half",
                        f"meas tran wake_{name}_start when sleep_half=0 fall=1 td={sleep_end - 5:.3f}n"]
            for i in range(BITS):
                control += [f"meas tran wake_{name}_q{i}_from find v(q{i}) at={sleep_end:.3f}n",
                            f"let wake_{name}_q{i}_moved = (time gt {sleep_end * 1e-9:.6e}) * ((v(q{i}) gt half) ne (wake_{name}_q{i}_from gt half))",
                            f"let wake_{name}_q{i} = minimum(time + (1 - wake_{name}_q{i}_moved))"]
            control.append(f"let wake_{name}_last = wake_{name}_q0")
            for i in range(1, BITS):
                control.append(f"let wake_{name}_last = max(wake_{name}_last, wake_{name}_q{i})")
            control.append(f"let wake_{name}_ns = (wake_{name}_last - wake_{name}_start) * 1e9")

    # at each READY rise, DONE low, RWLOFF high and PRE_N low, after a replica cycle's DONE
    bench.control += control + ["let ready_order = 1", "let wake_cycle = 1"]
    for name, start in (("start", RESET_END), ("one", wake_one), ("two", wake_two)):
        bench.ready_check(name, start, stop - 1, cycle=name != "start")

    # retention: every storage node just before each wake
    retention = ["let lost = 0"]
    for name, moment in (("one", wake_one - 1), ("two", wake_two - 1)):
        for word in range(WORDS):
            for bit in range(BITS):
                cell = f"xdut.xarray.xr{row_of(word)}c{column_of(word, bit)}"
                value = (checkerboard(word) >> bit) & 1
                relation = "gt" if value else "lt"
                retention += [f"meas tran k_{name}_{word}_{bit} find v({cell}.qb) at={moment:.3f}n",
                              f"let lost = lost + (k_{name}_{word}_{bit} {relation} half)"]
                bench.saves.add(f"v({cell}.qb)")
    # SLEEP follows the second edge, and edges 1, 3 and 5 are the first after READY
    bench.control += retention + [
        "let t_wake_ns = max(wake_one_ns, wake_two_ns)",
        "let retained = (lost eq 0) * (errors eq 0)",
        "let sleep_read_errors = errors_2",
        "let first_read_errors = errors_1 + errors_3 + errors_5",
        'echo "t_wake_ns = $&t_wake_ns"',
        'echo "t_wake_sleep_ns = $&wake_one_ns"',
        'echo "t_wake_collapsed_ns = $&wake_two_ns"',
        'echo "retained = $&retained"',
        'echo "lost_bits = $&lost"',
        'echo "sleep_read_errors = $&sleep_read_errors"',
        'echo "first_read_errors = $&first_read_errors"',
        'echo "ready_order = $&ready_order"',
        'echo "wake_cycle = $&wake_cycle"',
        'echo "errors = $&errors"',
    ]
    text = bench.text(stop, extra_netlist=bench.extra)
    # these pins come from the READY-following sources instead of PWL
    for pin in ["CLK", "EN", "SLEEP"] + [f"A{i}" for i in range(5)]:
        text = "\n".join(line for line in text.split("\n") if not line.startswith(f"V{pin} "))
    return text


def main(folder):
    folder = Path(folder)
    for name, text in (("march", march()), ("access", access()), ("power", power()), ("sleep", sleep()), ("wake", wake())):
        (folder / f"{name}.sp").write_text(text)
        print(f"gen_benches: wrote {folder / name}.sp")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
