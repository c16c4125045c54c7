#!/usr/bin/env python3
"""Model deck writer"""
import sys
from pathlib import Path

from gen_array import COLUMNS, ROWS, storage_node
from gen_benches import BITS, Bench, checkerboard
from model_bench import BenchError, subckt_block

ROOT = Path(__file__).resolve().parent.parent
FIRST_EDGE = 14.0  # ns, READY after reset comes before 10 ns at ss
SLEEP_END = 10.0   # ns, the path deck's wake-up from a collapsed VDDP
DISCHARGE = (6.0, 9.0)  # ns, bench switch on VDDP while the header is off
WAKE_FIRST_EDGE = SLEEP_END + 11.0
PERIOD = 10.0      # ns, the least CLK period of the pin rules
RESET_END = 0.5    # ns
FAR, NEAR = 31, 30
KEPT_ROW = ROWS - 1
KEPT_COLUMNS = (2 * BITS - 2, 2 * BITS - 1)


def top_level(array):
    """The macro's top level from ip/fusarow.sp, with its array instance pointing at array."""
    try:
        lines = subckt_block((ROOT / "ip" / "fusarow.sp").read_text(), "fusarow")
    except BenchError as error:
        raise SystemExit(f"gen_model_decks: ip/fusarow.sp: {error}")
    return [line.rsplit(" ", 1)[0] + f" {array}" if line.startswith("XARRAY ") else line for line in lines]


def kept_cells():
    """The cells of the path deck: the far row and the far bit's two columns."""
    cells = [(KEPT_ROW, column) for column in range(COLUMNS)]
    cells += [(row, column) for row in range(KEPT_ROW) for column in KEPT_COLUMNS]
    return cells


def partial_array():
    ports = " ".join([f"BL{c}" for c in range(COLUMNS)] + [f"BLB{c}" for c in range(COLUMNS)] +
                     [f"WL{r}" for r in range(ROWS)] + ["VDDA", "VSS"])
    lines = ["* the far row and the far bit's two columns, with the extracted wire load of every line",
             f".subckt array_path {ports}"]
    for row, column in kept_cells():
        q, qb = storage_node(row, column), storage_node(row, column, "qb")
        lines.append(f"XR{row}C{column}L BL{column} WL{row} {q} {qb} VDDA VSS halfcell")
        lines.append(f"XR{row}C{column}R BLB{column} WL{row} {qb} {q} VDDA VSS halfcell")
    lines += [".include wire_loads.inc", ".ends array_path"]
    return lines


def initial_cells(cells):
    """Checkerboard .ic lines for the given cells of the macro's array."""
    lines = []
    for row, column in cells:
        word = 2 * row + (column & 1)
        value = (checkerboard(word) >> (column >> 1)) & 1
        high, low = ("{vdda}", "0") if value else ("0", "{vdda}")
        lines.append(f".ic v(xdut.xarray.{storage_node(row, column)})={high} "
                     f"v(xdut.xarray.{storage_node(row, column, 'qb')})={low}")
    return lines


def self_contained(text, top):
    """Swap the deck's include of the top level for the typed-out top level."""
    return text.replace(".include ../ip/fusarow.sp", "\n".join(top))


def stage_measures(bench, name, edge):
    """Stage times of one read, in the order of the access sequence (ns)."""
    bench.control += [
        f"meas tran {name}_clk when v(clk)=half rise=1 td={edge - 1:.3f}n",
        f"meas tran {name}_pre when v(xdut.pre_n_s)=half rise=1 td={edge:.3f}n",
        f"meas tran {name}_wlen when v(xdut.wlen)=half rise=1 td={edge:.3f}n",
        f"meas tran {name}_wl when v(xdut.wl{KEPT_ROW})=half rise=1 td={edge:.3f}n",
        f"meas tran {name}_sae when v(xdut.sae)=half rise=1 td={edge:.3f}n",
        f"meas tran {name}_latch when v(xdut.xsa{BITS - 1}.qbi)=half cross=1 td={edge:.3f}n",
        f"meas tran {name}_wlen_fall when v(xdut.wlen)=half fall=1 td={edge:.3f}n",
        f"meas tran {name}_rwloff when v(xdut.rwloff)=half rise=1 td={edge:.3f}n",
        f"meas tran {name}_pre_fall when v(xdut.pre_n)=half fall=1 td={edge:.3f}n",
        f"meas tran {name}_done_fall when v(xdut.done)=half fall=1 td={edge:.3f}n",
    ]


def wake_measures(bench):
    """Wake-up steps from a collapsed VDDP (ns)."""
    bench.control += [
        f"meas tran sleep_fall when v(sleep)=half fall=1 td={SLEEP_END - 1:.3f}n",
        f"meas tran hdr_fall when v(xdut.hdr)=half fall=1 td={SLEEP_END - 1:.3f}n",
        "meas tran vddp_start find v(xdut.vddp) at=$&sleep_fall",
        f"meas tran pwr_ok_rise when v(xdut.pwr_ok)=half rise=1 td={SLEEP_END - 1:.3f}n",
        "meas tran vddp_trip find v(xdut.vddp) at=$&pwr_ok_rise",
        "* DONE can pulse while VDDP ramps, so take its first rise after PWR_OK, once it was low",
        "let wake_start = pwr_ok_rise",
        "let done_low_seen = (time gt wake_start) * (v(xdut.done) lt half)",
        "let done_low = minimum(time + (1 - done_low_seen))",
        "let done_high_seen = (time gt done_low) * (v(xdut.done) gt half)",
        "let done_rise = minimum(time + (1 - done_high_seen))",
        f"meas tran ready_rise when v(ready)=half rise=1 td={SLEEP_END - 1:.3f}n",
        "let t_vddp_ramp_ns = (pwr_ok_rise - hdr_fall) * 1e9",
        "let t_replica_cycle_ns = (done_rise - wake_start) * 1e9",
        "let t_handshake_ns = (ready_rise - done_rise) * 1e9",
        "let pwr_ok_trip = vddp_trip / v(vbench)[0]",
        'echo "t_vddp_ramp_ns = $&t_vddp_ramp_ns"',
        'echo "t_replica_cycle_ns = $&t_replica_cycle_ns"',
        'echo "t_handshake_ns = $&t_handshake_ns"',
        'echo "pwr_ok_trip = $&pwr_ok_trip"',
        "let t_ready_ns = (ready_rise - sleep_fall) * 1e9",
        'echo "t_ready_ns = $&t_ready_ns"',
        'echo "vddp_start_v = $&vddp_start"',
    ]
    bench.saves |= {"v(sleep)", "v(xdut.hdr)", "v(xdut.pwr_ok)", "v(xdut.vddp)", "v(xdut.done)"}


def path(reads):
    """The periphery with a partial array, woken from reset with VDDP collapsed, then read at each speed."""
    title = "Fusarow model path: wake-up and read stages" if reads else "Fusarow model path: wake-up steps"
    bench = Bench(title, first_edge=WAKE_FIRST_EDGE, period=PERIOD, reset_end=RESET_END)
    bench.netlist += partial_array() + initial_cells(kept_cells()) + [".option reltol=1e-4"]

    # Reset asleep, discharge VDDP with the header off, then wake
    # An .ic of 0 V on VDDP with the header on found no operating point at ss, cold.
    bench.stimulus.set("SLEEP", 0.0, 1)
    bench.stimulus.set("SLEEP", SLEEP_END, 0)
    low, high = DISCHARGE
    bench.netlist += ["* discharge switch on VDDP while asleep",
                      f"VDIS discharge 0 PWL(0 0 {low:.1f}n 0 {low + 0.1:.1f}n 1 {high:.1f}n 1 {high + 0.1:.1f}n 0)",
                      "SDIS xdut.vddp 0 discharge 0 swdischarge",
                      ".model swdischarge sw vt=0.5 vh=0.1 ron=100 roff=1e12"]
    wake_measures(bench)
    stop = WAKE_FIRST_EDGE - 1.0
    if reads:
        # the slow read sets every Q bit opposite to the timed fast read
        bench.read(0, NEAR, checkerboard(NEAR), speed=1)
        bench.read(1, FAR, checkerboard(FAR), speed=0)
        bench.idle(2)
        bench.saves |= {"v(xdut.pre_n_s)", "v(xdut.wlen)", f"v(xdut.wl{KEPT_ROW})", "v(xdut.sae)",
                        f"v(xdut.xsa{BITS - 1}.qbi)", "v(xdut.rwloff)", "v(xdut.pre_n)"}
        for name, cycle in (("slow", 0), ("fast", 1)):
            stage_measures(bench, name, bench.edge(cycle))
        bench.q_time(1, "fast")
        bench.control += [
            "let t_clk_capture_ns = (fast_pre - fast_clk) * 1e9",
            "let t_capture_wlen_ns = (fast_wlen - fast_pre) * 1e9",
            "let t_wlen_wl_ns = (fast_wl - fast_wlen) * 1e9",
            "let t_wl_sae_fast_ns = (fast_sae - fast_wl) * 1e9",
            "let t_wl_sae_slow_ns = (slow_sae - slow_wl) * 1e9",
            "let t_sae_latch_ns = (fast_latch - fast_sae) * 1e9",
            "let t_latch_q_ns = fast_ns - (fast_latch - fast_clk) * 1e9",
            "let t_wl_off_ns = (fast_rwloff - fast_wlen_fall) * 1e9",
            "let t_done_clear_ns = (fast_done_fall - fast_pre_fall) * 1e9",
            "let t_path_fast_ns = fast_ns",
        ]
        for figure in ("t_clk_capture_ns", "t_capture_wlen_ns", "t_wlen_wl_ns", "t_wl_sae_fast_ns",
                       "t_wl_sae_slow_ns", "t_sae_latch_ns", "t_latch_q_ns", "t_wl_off_ns", "t_done_clear_ns",
                       "t_path_fast_ns"):
            bench.control.append(f'echo "{figure} = $&{figure}"')
        bench.control.append('echo "errors = $&errors"')
        stop = bench.edge(2)
    text = bench.text(stop)
    top = top_level("array_path")
    return self_contained(text, top)


def read():
    """One fast read of the far word on the whole macro, every Q bit toggling."""
    bench = Bench("Fusarow model check: one fast read of the whole macro",
                  first_edge=FIRST_EDGE, period=PERIOD, reset_end=RESET_END)
    cells = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
    bench.netlist += initial_cells(cells) + [".option reltol=1e-4"]
    bench.read(0, NEAR, checkerboard(NEAR), speed=0)
    bench.read(1, FAR, checkerboard(FAR))
    bench.idle(2)
    bench.q_time(1, "fast")
    bench.control += ['echo "t_read_fast_ns = $&fast_ns"', 'echo "errors = $&errors"']
    return self_contained(bench.text(bench.edge(2)), top_level("array"))


def drivers():
    """The control-line drivers of the top level, on the sequencer's supply source or on VDDP as drawn there."""
    supplies = {"VDD": "vdd_seq", "VDDP": "vddp", "VSS": "0"}
    lines = ["* control-line drivers of the top level, as in ip/fusarow.sp, counted with the sequencer"]
    for line in top_level("array"):
        words = line.split()
        if not words or not words[0].startswith("XB"):
            continue
        if len(words) != 6 or words[3] not in supplies or words[4] not in supplies:
            raise SystemExit(f"gen_model_decks: unexpected driver line in ip/fusarow.sp: {line}")
        name, output, driven, power, ground, cell = words
        lines.append(f"{name} {output.lower()} {driven.lower()} {supplies[power]} {supplies[ground]} {cell}")
    if len(lines) < 10:
        raise SystemExit("gen_model_decks: too few control-line drivers found in ip/fusarow.sp")
    return lines


def leakage():
    """Each block's supply current in sleep, with VDDP collapsed, then the header's turn-on."""
    lines = [
        "Fusarow model leakage: block currents in sleep",
        "* Generated by scripts/gen_model_decks.py; edit the script, not this file.",
        "",
        "* one zero-volt source per block and supply, fed through 1 ohm",
        "VVDD vdd_src 0 {vdd}",
        "RVDD vdd_src vdd 1",
        "VVDDA vdda_src 0 {vdda}",
        "RVDDA vdda_src vdda 1",
        "VBENCH vbench 0 {vdd}",
        "* collapsed periphery supply; the header's off current is then at its largest",
        "VVDDP vddp 0 0",
    ]
    blocks = ["seq", "pg", "row", "col", "sa", "rep", "repa", "cell"]
    for block in blocks:
        supply = "vdda" if block in ("repa", "cell") else "vdd"
        lines.append(f"VI{block.upper()} {supply} {supply}_{block} 0")
    lines += [
        "",
        "* sequencer inputs through kit buffers: reset, then sleep, then wake",
        "VRST rst_src 0 PWL(0 0 1n 0 1.1n {vdd})",
        "XINRST rst_n rst_src vbench 0 sg13g2_buf_1",
        "VSLEEP sleep_src 0 PWL(0 {vdd} 40n {vdd} 40.1n 0)",
        "XINSLEEP sleep sleep_src vbench 0 sg13g2_buf_1",
        "XSEQ 0 0 0 0 sleep rst_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pwr_ok row0_s row1_s row2_s row3_s csel_s "
        "din0_s din1_s din2_s din3_s din4_s din5_s din6_s din7_s pre_n_s wlen_s rwlen_s wren_s rd_s spd hdr_s "
        "clamp_s rclamp iso_s ready vdd_seq 0 sequencer",
    ]
    lines += drivers()
    lines += [
        "XRDYL readyload ready vbench 0 sg13g2_buf_1",
        "",
        "* blocks on their own supply sources",
        "XPG hdr vddp pwr_ok vdd_pg 0 powergate",
        "XROW row0 row1 row2 row3 wlen rwlen clamp rclamp " + " ".join(f"wl{r}" for r in range(ROWS)) +
        " rwl vddp vdd_row 0 rowdec",
        "XCOL vddp vddp vddp vddp csel rd pre_n wren din0 sat sab vddp vdd_col 0 colio",
        "XSA sat sab sae pre_n iso q vddp vdd_sa 0 senseamp",
        "* output latch set, since a latch left mid-rail by the operating point would draw crowbar current",
        ".ic v(xsa.qi)={vdd} v(xsa.qbi)=0",
        "XQL qload q vbench 0 sg13g2_buf_1",
        "XREP rwl spd pre_n rd sae done rwloff vddp vdda_repa vdd_rep 0 replica",
        "* one cell, bitlines at the collapsed precharge level",
        "XCELL vddp vddp 0 vdda_cell 0 bitcell",
        ".ic v(xcell.q)={vdda} v(xcell.qb)=0",
        "",
        ".save v(sleep) v(hdr) v(vbench) " + " ".join(f"vi{block}#branch" for block in blocks),
        ".tran 50p 42n 0 1n",
        "",
        ".control",
        "run",
        "let half = 0.5 * v(vbench)[0]",
    ]
    for block in blocks:
        lines.append(f"meas tran i_{block} avg i(vi{block}) from=25n to=39n")
    lines += [
        "let i_sequencer_ua = i_seq * 1e6",
        "let i_powergate_ua = i_pg * 1e6",
        "let i_rowdec_ua = i_row * 1e6",
        "let i_colio_ua = i_col * 1e6",
        "let i_senseamp_ua = i_sa * 1e6",
        "let i_replica_ua = (i_rep + i_repa) * 1e6",
        "let i_cell_ua = i_cell * 1e6",
        "meas tran sleep_fall when v(sleep)=half fall=1 td=39n",
        "* a header that never turns off gives about 1e9 ns here rather than a failed measure",
        "let hdr_low_seen = (time gt sleep_fall) * (v(hdr) lt half)",
        "let hdr_fall = minimum(time + (1 - hdr_low_seen))",
        "let t_header_on_ns = (hdr_fall - sleep_fall) * 1e9",
    ]
    for figure in ("i_sequencer_ua", "i_powergate_ua", "i_rowdec_ua", "i_colio_ua", "i_senseamp_ua",
                   "i_replica_ua", "i_cell_ua", "t_header_on_ns"):
        lines.append(f'echo "{figure} = $&{figure}"')
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def main(folder):
    folder = Path(folder)
    decks = {"model_path": path(True), "model_wake": path(False), "model_read": read(), "model_leak": leakage()}
    for name, text in decks.items():
        if not text.startswith("Fusarow"):
            raise SystemExit(f"gen_model_decks: {name} has no title line")
        text = text.replace("scripts/gen_benches.py", "scripts/gen_model_decks.py")
        (folder / f"{name}.sp").write_text(text)
        print(f"gen_model_decks: wrote {folder / name}.sp")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
