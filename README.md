# Fusarow

Fusarow is a 256-bit single-port 6T SRAM hard macro, 32 words of 8 bits, on IHP SG13G2 with
1.2 V sg13_lv devices. It holds the per-frame calibration and region-of-interest tables of a
duty-cycled image sensor, so it reads in under 5 ns at its fast speed, sleeps between frames with
its data held, and wakes without a clock. A replica bitline times every access, and the SPEED pin
routes the replica through a second, identical section to double the bitline split for a slow,
safer read. A PMOS header switches the periphery off in sleep while the array stays on VDDA, and
always-on clamps hold every word line low.

Every block is a transistor-level SPICE subcircuit on the kit's devices. The sequencer is
SystemVerilog, synthesised onto sg13g2_stdcell at build time and simulated as transistors in every
macro bench.

```
  CLK EN WE SPEED A[4:0] D[7:0] SLEEP RST_N                       READY
     |                                                               ^
  +--v---------------------------------------------------------------+--+
  | sequencer (VDD, always on)                            rtl/sequencer.sv
  +--+-----------+------------------+-----------------------+-----------+
     | ROW[3:0]  | WLEN RWLEN       | CSEL RD WREN DIN PRE_N  | HDR CLAMP RCLAMP ISO
  +--v--------+  |          +-------v--------+  DONE  +-----v-----+
  | rowdec    |--+--RWL---->| replica        |------->| powergate |--> VDDP
  | + clamps  |             | two sections,  | RWLOFF | header,   |
  +--+--------+             | SAE            |------->| detector  |--> PWR_OK
     | WL[15:0]             +---+------------+
  +--v---------------------+    |
  | array 16 x 16 (VDDA)   |    |
  +--+---------------------+    |
     | BL/BLB x16               |
  +--v---------------------+    |
  | colio x8: precharge,   |    |
  | 2:1 read mux, write    |    |
  +--+---------------------+    |
     | SAT/SAB x8               v SAE
  +--v--------------------------+
  | senseamp x8 + output latch  |--> Q[7:0]
  +-----------------------------+
```

## Results

All figures below come from one `signoff run signoff/fusarow.toml`, the one that `.ci/run`
made on a clean clone of this tree, on the schematic (kit devices, estimated wire loads), at the
corners of the specification: tt (1.2 V, 27 °C), ss (1.08 V, -40 °C), ff (1.32 V, 85 °C), sf
(1.08 V, -40 °C) and fs (1.08 V, 85 °C). No block is drawn yet, so no figure is from an extracted
layout, although the access rows ask for the extracted array. Each figure is the worst over the corners that the row names.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| access_fast | at most 5 ns | 2.79 ns | ss | access | met, schematic |
| access_slow | at most 10 ns | 3.20 ns | ss | access | met, schematic |
| split_slow | at least 120 mV | 675 mV | sf | access | met, schematic |
| function_corners | 0 errors | 0 | every corner | access | met, schematic |
| function_typical | 0 errors | 0 | tt, both speeds | march | met, schematic |
| rsnm_4sigma | at least 40 mV | 57.9 mV | ff, sample 2 | snm | met, schematic with mismatch |
| wm_4sigma | at least 100 mV | 313.5 mV | ss, sample 1 | wm | met, schematic with mismatch |
| wake | at most 20 ns | 11.77 ns | ss | wake | met, schematic |
| retention | 1 | 1 | every corner | wake | met, schematic |
| sleep_current | at most 2 uA | 1.50 uA | ff | sleep | met, schematic |
| supply_current | at most 400 uA | 211 uA | tt | power | met, schematic |
| model_agreement | at most 15 % | none | | model | not built, pending |
| logic_bench, logic_reset | 0 | none | | seq_tb | not built, pending |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | none | | seq_flow | not built, pending |
| wake_stretch (stretch) | at most 10 ns | 11.77 ns | ss | wake | missed at ss, met at tt, ff, sf and fs |
| rsnm_6sigma (stretch) | at least 0 mV | 28.9 mV | ff, sample 2 | snm | met, schematic with mismatch |

The configuration also holds rows of its own, for the findings of the design review
(`doc/design_review.rst`). They come from the same run, on the schematic.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| wl_sae_ratio | 1.8 to 2.2 | 1.89 to 2.13 | fs, sf | access | met, schematic |
| precharge_after_wl | at least 0 ns | 0.45 ns | ff | access | met, schematic |
| precharge_after_sae | at least 0 ns | 0.11 ns | ff | access | met, schematic |
| split_gain | at least 1.3 | 1.92 | ff | access | met, schematic |
| sleep_during_read | 0 errors | 0 | every corner | wake | met, schematic |
| wake_cycle | 1 | 1 | every corner | wake | met, schematic |
| ready_order | 1 | 1 | every corner | wake | met, schematic |
| first_read | 0 errors | 0 | every corner | wake | met, schematic |

The access bench also prints figures that no row locks. At every corner both splits are printed,
and the bench adds one error unless the slow split is at least 1.3 times the fast one.

| Corner | t_fast_ns | t_slow_ns | split_fast_mv | split_slow_mv | wl_sae_ratio | pre_after_wl_ns | pre_after_sae_ns |
|---|---|---|---|---|---|---|---|
| tt | 1.64 | 1.94 | 436 | 931 | 1.97 | 0.61 | 0.14 |
| ss | 2.79 | 3.20 | 356 | 827 | 2.07 | 0.93 | 0.21 |
| ff | 1.15 | 1.37 | 466 | 896 | 1.90 | 0.45 | 0.11 |
| sf | 2.15 | 2.48 | 328 | 675 | 2.13 | 0.75 | 0.18 |
| fs | 2.17 | 2.50 | 465 | 923 | 1.89 | 0.80 | 0.20 |

The last two columns give the time from the fall of the far word line and of SAE to precharge
turning on, the worse of the two speeds. The
wake bench reports the worse of a wake after 1 us of sleep and a wake from a VDDP that a bench
switch discharged during the second sleep (ss: 10.93 and 11.77 ns; tt 7.82, ff 5.90, sf 9.39
and fs 9.84 ns, each the collapsed case). In sleep at ff, VDDP settles
at 0.178 V and drifts by -0.03 mV/us over the last 2 us of the 20 us run.

The wake-up from a collapsed VDDP at ss runs as below. The times come from the `wake` deck that
`signoff sim` wrote at ss, run by hand with more nodes saved, on the schematic. Each handshake
step of the sequencer takes 1.1 to 1.3 ns of kit gates at ss and -40 °C, which is why the
wake_stretch row is missed.

| Event | Time after SLEEP falls |
|---|---|
| HDR falls, header on | 0.41 ns |
| VDDP reaches 90 % | 1.45 ns |
| PWR_OK rises | 1.63 ns |
| RWLEN rises, replica-only cycle | 2.80 ns |
| DONE rises | 3.60 ns |
| RWLEN falls | 4.86 ns |
| PRE_N falls, precharge on | 6.07 ns |
| DONE falls | 6.71 ns |
| READY rises | 7.79 ns |
| First CLK edge, 1 ns after READY at the bench source | 9.16 ns |
| WLEN rises | 10.29 ns |
| SAE rises | 11.14 ns |
| Q settles | 11.76 ns |

The bitcell uses a 0.15/0.18 um pass gate, a 0.30/0.13 um pull-down and a 0.15/0.45 um pull-up.
Its margin benches hold 500 cells for each storage state, aged by 30 mV on the devices that the
stored data holds on, with the kit's mismatch on every device.

| Corner | rsnm_m4s_mv (samples 1, 2) | rsnm_m6s_mv | wm_m4s_mv |
|---|---|---|---|
| tt | 120.9, 115.1 | 95.2, 86.6 | 410.2, 411.0 |
| ss | 168.4, 164.0 | 142.3, 135.8 | 313.5, 314.2 |
| ff | 64.7, 57.9 | 39.0, 28.9 | 497.1, 498.2 |
| sf | 161.4, 156.3 | 135.1, 127.6 | 322.7, 323.7 |
| fs | 76.5, 70.0 | 51.1, 41.5 | 490.2, 490.9 |

What is not built yet is listed with its reason in `signoff/pending`, which `signoff run` prints:
the real-number model, the logic bench and the flow of the sequencer, and the array's layout with
its faults and rule measurements.

## Using the macro

The top subcircuit is `fusarow CLK EN WE SPEED SLEEP RST_N A0 A1 A2 A3 A4 D0 ... D7 Q0 ... Q7
READY VDD VDDA VSS` in `ip/fusarow.sp`. Tie VDDA to VDD.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | A rising edge starts an access when EN and READY are high |
| EN | input | Access enable, sampled on CLK |
| WE | input | 1 writes, 0 reads, sampled on CLK |
| A[4:0] | input | Word address, sampled on CLK. Bit i of the word is in column 2i + A[0] of row A[4:1] |
| D[7:0] | input | Write data, sampled on CLK |
| SPEED | input | 0 selects the fast read, 1 the slow read with twice the replica delay |
| SLEEP | input | 1 requests sleep. It is asynchronous, with a 1 ns setup time to CLK when it rises |
| RST_N | input | Asynchronous sequencer reset, active low. Power-up ends in READY without a clock |
| Q[7:0] | output | Read data, held until the next read, through writes and through sleep |
| READY | output | 1 while the macro accepts an access |
| VDD, VDDA, VSS | supply | VDD feeds the sequencer, the header and the output latches. VDDA feeds the array |

| Timing rule | Value |
|---|---|
| CLK period | at least 10 ns (100 MHz) |
| SLEEP rising to the next CLK edge that it must block | at least 1 ns |
| READY rising to the first CLK edge | at least 1 ns |
| EN after SLEEP rises, and while RST_N is low | low until READY is high |
| EN, WE, A, D and SPEED to CLK rising (setup) | at least 0.8 ns, the least that a bench has used (wake, every corner); no setup sweep has been run |

An access that was accepted before SLEEP rose completes, and Q takes its data, before the clamps,
isolation and header act. While you hold SLEEP high the periphery supply VDDP decays and the
array keeps its data. When SLEEP falls, the header turns on, a replica-only cycle checks the
periphery, and READY rises.

## Building and checking

You need the tools of the machine: ngspice 45, Yosys with read_slang, Icarus Verilog, GNU make,
Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means
that everything that failed is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer and writes its SPICE view into `build/rtl`, and types out the array and the macro benches |
| `make sim` | Runs the march at typical through `signoff sim`, once per speed, and prints its figures |
| `make test` | The unit tests, the sequencer's Icarus smoke bench on the RTL and on the netlist, then `signoff run` on `signoff/fusarow.toml` |

`.ci/run` installs pytest and calls `make all` and `make test`.

## Benches

Every macro bench drives the pins through kit buffers from sources with 100 ps edges, feeds each
supply pin through 1 ohm, and loads each Q pin with a kit buffer input and 20 fF. The macro
benches are typed out by `scripts/gen_benches.py`. The wake bench delays copies of READY in XSPICE
buffers, so that its first CLK edge comes 1 ns after READY, the least that the timing rules
allow, and its collapsed case uses a bench switch of 100 ohm on VDDP during the second sleep.

| Bench | Figures | Corners | CPU time of one run |
|---|---|---|---|
| access | t_fast_ns, t_slow_ns, split_slow_mv, errors, split_gain, wl_sae_ratio and the precharge gaps | all five | 140 to 210 s |
| march | errors, over 32 writes, 32 reads and 4 writes and reads of the inverse | tt, once per speed | about 1360 s |
| snm | rsnm_m4s_mv, rsnm_m6s_mv, distributions | all five, two samples | 23 to 30 s |
| wm | wm_m4s_mv, distributions | all five, two samples | 95 to 143 s |
| wake | t_wake_ns, retained, sleep_read_errors, first_read_errors, ready_order, wake_cycle | all five | 470 to 610 s |
| sleep | i_sleep_ua, settled VDDP and its drift | ff | about 210 s |
| power | i_supply_ua | tt | about 200 s |
| column | errors, split, SAE to Q (design bench of the column path, no row) | run by hand | about 18 s |

The CPU times are the user time of `signoff sim` runs of the same decks, taken with
`/usr/bin/time` while the design was built, not by the sign-off run. In the `.ci/run` of this
tree on eight cores, the spec check took 2185 s and the fault check 349 s of wall time, and the
whole of `.ci/run` 42 minutes. The two march runs, the longest, took 25.6 and 26.8 minutes of
wall time beside the other runs, under their 45-minute time-out. The CPU time of that whole run
was not measured.

## Planted faults

Each fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project,
and each must turn the row function_corners from met to missed.

| Fault | Slip | Status |
|---|---|---|
| colio_read_select_slip | the read selects of the column pairs are decoded from the wrong polarity of CSEL | caught by the fault check of the whole sign-off run |
| colio_write_mux_slip | the true bitline of column 1 is wired to the complement data line | a listed miss: at tt and ss the patched access bench stops with 'timestep too small', so the check sees an error, not a miss; ff, sf and fs counted 16 wrong bits |

## Files

| Path | Content |
|---|---|
| `ip/` | One block a file: bitcell, array (typed out by `scripts/gen_array.py`), rowdec, colio, senseamp, replica, powergate, and the top level |
| `rtl/sequencer.sv` | The sequencer |
| `scripts/` | Sequencer build and SPICE view writer, array and bench writers |
| `benches/` | ngspice decks. `march`, `access`, `wake`, `sleep` and `power` are typed out by `scripts/gen_benches.py`, `snm` and `wm` by `scripts/gen_margin_decks.py` |
| `tools/margins.py` | SNM and write-margin extraction and statistics |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | The design review table and the design failures |
| `tests/` | Unit tests, the sequencer smoke bench, test inputs (`tests/cases`) and planted faults (`tests/faults`) |
