# Fusarow

Fusarow is a 256-bit single-port 6T SRAM hard macro, 32 words of 8 bits, on IHP SG13G2 with
1.2 V sg13_lv devices. It holds the per-frame calibration and region-of-interest tables of a
duty-cycled image sensor, so it reads in under 5 ns at its fast speed, sleeps between frames with
its data held, and wakes without a clock. A replica bitline times every access, and the SPEED pin
routes the replica through a second, identical section to double the bitline split for a slow,
safer read. A PMOS header switches the periphery off in sleep while the array stays on VDDA, and
always-on clamps hold every word line low.

Every block is a transistor-level SPICE subcircuit on the kit's devices. The 16 x 16 bitcell array
is also drawn from the kit's PCells, and every macro bench simulates its extracted layout
(capacitance only) in place of its schematic. The sequencer is SystemVerilog, synthesised onto
sg13g2_stdcell at build time and simulated as transistors in every macro bench.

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
  | drawn, layout/array.py |    |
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

The figures below come from one `.ci/run` on a clean clone of commit 9d62ef4, with `../shared`
beside it and an empty HOME, on eight cores, unless a row names another run. It ended with
SIGNOFF PASS for the macro (36 of 36 specification items, 5 of 5 faults) and for the array. Every
macro bench in it simulates the array as its extracted layout (capacitance only) and every other
block as its schematic, with the kit's devices and estimated wire loads outside the array.
signoff's report labels these rows "on the schematic", because the periphery has no layout. The
cell margin rows run the halfcell schematic, as the specification asks.

### Specification rows

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| access_fast | at most 5 ns | 2.90 ns | ss | access | met, extracted array |
| access_slow | at most 10 ns | 3.47 ns | ss | access | met, extracted array |
| split_slow | at least 120 mV | 329 mV | sf | access | met, extracted array |
| function_corners | 0 errors | 0 | every corner | access | met, extracted array |
| function_typical | 0 errors | 0 | tt, both speeds (36 reads each) | march | met, extracted array |
| rsnm_4sigma | at least 40 mV | 57.9 mV | ff, sample 2 | snm | met, schematic with mismatch |
| wm_4sigma | at least 100 mV | 309.4 mV | ss, sample 1 | wm | met, schematic with mismatch |
| wake | at most 20 ns | 10.48 ns | ss | wake | met, extracted array |
| retention | 1 | 1 | every corner | wake | met, extracted array |
| sleep_current | at most 2 uA | 1.592 uA | ff | sleep | met, extracted array, largest of three sleeps |
| supply_current | at most 400 uA | 265.8 uA | tt | power | met, extracted array |
| model_agreement | at most 15 % | 0.42 % | fs | model | met, model from block simulations against one read of the macro, extracted array |
| logic_bench | 0 failures | 0 | RTL and netlist | seq_tb | met, Icarus around the model |
| logic_reset | 0 unknown outputs | 0 | RTL and netlist | seq_tb | met, Icarus around the model |
| flow_violations | 0 | 0 | | seq_flow | met, routed sequencer |
| flow_setup | at least 0 ns | 0.036 ns | slow Liberty corner, 1.08 V, 125 °C | seq_flow | met, routed sequencer |
| flow_hold | at least 0 ns | 0.107 ns | fast Liberty corner, 1.32 V, -40 °C | seq_flow | met, routed sequencer |
| wake_stretch (stretch) | at most 10 ns | 10.48 ns | ss | wake | missed at ss after three recorded attempts, met at tt, ff, sf and fs |
| rsnm_6sigma (stretch) | at least 0 mV | 28.9 mV | ff, sample 2 | snm | met, schematic with mismatch |
| array_function (array) | 0 errors | 0 | every corner | array_rw | met, extracted array |

In the array configuration of the same run the kit's DRC deck found no error, LVS matched 1536
devices and 50 ports, and the layout fault was caught by LVS.

### Rows of the design review

These rows are the project's own (`doc/design_review.rst`).

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| wl_sae_ratio | 1.8 to 2.2 | 1.92 to 2.09 | fs, sf | access | met, extracted array |
| precharge_after_wl | at least 0 ns | 0.57 ns | ff | access | met, extracted array |
| precharge_after_sae | at least 0 ns | 0.16 ns | ff | access | met, extracted array |
| split_gain | at least 1.3 | 1.61 | sf | access | met, extracted array |
| sleep_during_read | 0 errors | 0 | every corner | wake | met, extracted array |
| wake_cycle | 1 | 1 | every corner | wake | met, extracted array |
| ready_order | 1 | 1 | every corner | wake | met, extracted array |
| first_read | 0 errors | 0 | every corner | wake | met, extracted array |
| detector_rise | 0.5 to 0.8 of VDD | 0.563 to 0.612 | fs, sf | detector | met, schematic |
| detector_rise_cold | at least 0.575 of VDD | 0.604 | ss | detector | met, schematic |
| detector_rise_margin | at least 50 mV | 80.7 mV | sf | detector | met, schematic |
| detector_hysteresis | at least 100 mV | 323 mV | fs | detector | met, schematic |
| inrush | at most 10 mA | 5.84 mA | ff | powergate | met, extracted array, schematic periphery |
| vddp_ramp | at most 2.5 ns | 1.39 ns | ss | powergate | met, extracted array, schematic periphery |
| column_function | 0 errors | 0 | every corner | column | met, schematic |
| function_mismatch | 0 errors | 0 | ss and sf, 2 samples each | access | met, extracted array with mismatch |
| sleep_before_write | 0 wrong words | 0 (the word was written whole) | ss | sleep_write | met, extracted array |
| sleep_during_wake_cycle | 1 | 1 (SLEEP 1.39 ns after it fell, between PWR_OK at 0.94 ns and DONE at 1.78 ns) | ff | sleep | met, extracted array |
| model_sleep_current | at most 2 µA | 1.755 µA | ff, 85 °C | model_sleep | met, model from block simulations |
| lub_tie_distance (array) | at most 20 µm | 8.017 µm | | rules | met, drawn array |
| wide_metal_spacing (array) | 0 | 0 | | rules | met, drawn array |

### Access at each corner

The access bench clocks at 10 ns, the CLK period of the pin rules. It reads the farthest cell at
both speeds, writes, checks that Q holds, and reads again. It adds one error unless the slow split
is at least 1.3 times the fast one, and one for every access that does not raise DONE. Every run
ran all eight accesses.

| Corner | t_fast_ns | t_slow_ns | split_fast_mv | split_slow_mv | wl_sae_ratio | split_gain | pre_after_wl_ns | pre_after_sae_ns | errors |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.77 | 2.11 | 268 | 589 | 1.99 | 2.19 | 0.78 | 0.22 | 0 |
| ss | 2.90 | 3.47 | 219 | 376 | 2.04 | 1.71 | 1.19 | 0.31 | 0 |
| ff | 1.22 | 1.48 | 281 | 632 | 1.94 | 2.25 | 0.57 | 0.16 | 0 |
| sf | 2.23 | 2.67 | 204 | 329 | 2.09 | 1.61 | 0.95 | 0.26 | 0 |
| fs | 2.29 | 2.74 | 275 | 652 | 1.92 | 2.37 | 1.02 | 0.29 | 0 |

The second replica word line is loaded by 128 dummy pass-gate gates, whose gate charge grows from
ss to ff with the word line's, so the speed ratio is 1.99 at tt and 1.92 to 2.09 over the corners.
Against the CI of commit 48ea757 the fast access at ss fell from 2.96 to 2.90 ns and the slow
access from 3.52 to 3.47 ns. The only change to the circuit between the two is the sequencer's
isolation term, which Yosys synthesised again, and the cause of the move was not run apart.

With the kit's mismatch on every transistor (row function_mismatch), the four runs read every bit
correctly. The speed ratio of these runs is not judged by the row wl_sae_ratio, which has no
samples, and reaches 2.14 at sf. With the same seeds, these runs differ from those of the CI of
commit 48ea757 (split_slow_mv 284 against 395 at ss, sample 1). The synthesised sequencer, and with
it the macro's device list, changed between the two, and the cause was not run apart.

| Run | t_fast_ns | split_fast_mv | split_slow_mv | wl_sae_ratio | errors |
|---|---|---|---|---|---|
| ss, sample 1 | 2.91 | 193 | 284 | 2.07 | 0 |
| ss, sample 2 | 2.86 | 207 | 303 | 2.08 | 0 |
| sf, sample 1 | 2.24 | 174 | 299 | 2.14 | 0 |
| sf, sample 2 | 2.22 | 187 | 303 | 2.14 | 0 |

### CLK period

The pin rules ask for a CLK period of at least 10 ns. At every corner that period keeps READY high
for at least 1 ns before the next edge, as the READY-to-CLK rule asks, because the longest
self-timed cycle, a slow read's at ss, ends 7.64 ns after CLK rising. A slow read's cycle ends
only after both replica sections are precharged again. The access bench prints the cycle of its
timed fast read (after a fast read) and of its timed slow read (after a slow read), from CLK
rising to READY rising at the pins.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| cycle_fast_ns | 3.94 | 6.38 | 2.76 | 4.95 | 5.09 |
| cycle_slow_ns | 4.73 | 7.64 | 3.31 | 5.88 | 6.12 |
| READY high before the next edge at 10 ns | 5.27 ns | 2.36 ns | 6.69 ns | 4.12 ns | 3.88 ns |

`make period` runs the access bench at each corner and walks its CLK period down in 0.5 ns steps
from a period that passes until a figure is missed or an access is refused. The table below is its
record of an earlier tree, before commit 661853a, with 136 dummy gates on the second replica word
line in place of the final 128. In every failing run the second of the two slow reads found READY
low and was refused. The sweep judged only whether every access ran, not the READY-to-CLK rule, so
its periods are not periods that you can use. Its 8.5 ns at ss breaks that rule. In `signoff sim`
runs of the access bench at ss with an 8.5 ns period, the slow read that follows a slow read was
still taken and every access ran, but its edge came only 0.86 ns after READY rose with the present
sequencer and 0.71 ns after with the sequencer of commit dada7a9. Against the cycles above, its
periods at tt, ff and fs also leave READY high for less than 1 ns before the edge.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Least period that passed, earlier tree | 5.5 ns | 8.5 ns | 4.0 ns | 7.0 ns | 7.0 ns |
| Next step down, refused, earlier tree | 5.0 ns | 8.0 ns | 3.5 ns | 6.5 ns | 6.5 ns |

### Cell margins

The margin benches hold 500 cells for each storage state at 1.08 V, aged by 30 mV on the devices
that the stored data holds on, with the kit's mismatch on every device. The bitcell uses a
0.15/0.18 µm pass gate, a 0.30/0.13 µm pull-down and a 0.15/0.45 µm pull-up. The figures equal
those of the CI of commit b8ec0ad, since the cell and the seeds did not change.

| Corner | rsnm_m4s_mv (samples 1, 2) | rsnm_m6s_mv | wm_m4s_mv |
|---|---|---|---|
| tt | 120.9, 115.1 | 95.2, 86.6 | 407.4, 408.2 |
| ss | 168.4, 164.0 | 142.3, 135.8 | 309.4, 310.0 |
| ff | 64.7, 57.9 | 39.0, 28.9 | 494.4, 495.4 |
| sf | 161.4, 156.3 | 135.1, 127.6 | 320.3, 321.3 |
| fs | 76.5, 70.0 | 51.1, 41.5 | 487.4, 488.3 |

### Sleep, wake-up and inrush

The wake bench reports the worse of a wake after 1 µs of sleep and a wake from a VDDP that a
bench switch discharged during the second sleep. Retention is judged on all 256 storage nodes
and on the first reads after each wake. Its CLK edges follow a flop that READY's first rise sets
and SLEEP clears, since READY now falls in every access.

| Corner | t_wake_ns | after 1 µs of sleep | from a collapsed VDDP | retained |
|---|---|---|---|---|
| tt | 7.01 | 6.38 | 7.01 | 1 |
| ss | 10.48 | 9.60 | 10.48 | 1 |
| ff | 5.31 | 4.86 | 5.31 | 1 |
| sf | 8.41 | 7.71 | 8.41 | 1 |
| fs | 8.75 | 7.91 | 8.75 | 1 |

The wake-up times are 0.2 ns shorter at ss than in the CI of commit 48ea757 (10.71 ns), with only
the sequencer changed. The wake bench ran once at the four crossings outside CI
(`doc/crossings.rst`) on the circuits of commit 661853a, before the present isolation term, and
gave its worst figure at ss_hot, 10.81 ns, off the corners, meeting every wake row there. The
crossings were not run again with the present sequencer. The wake_stretch row is missed at ss after
three recorded attempts (`doc/failures.rst`).

The sleep bench at ff sleeps three times for 20 µs with CLK stopped and reports the largest
settled current: 1.527 µA with Q all ones after a read, 1.527 µA after a wake-up into whose
replica-only cycle SLEEP rises again, and 1.592 µA with Q all zeros after a write of ones. In the
cut wake-up SLEEP reaches the pins 1.39 ns after it fell, between PWR_OK at 0.94 ns and the
cycle's DONE at 1.78 ns (row sleep_during_wake_cycle), and the cycle ends before the header turns
off. VDDP settles at 0.178 V and drifts by 0.047 mV/µs over the last 2 µs of each sleep. Hold CLK
still while SLEEP is high, because the sequencer stays on VDD and a running CLK adds its switching
current. The power bench gave 265.8 µA at tt.

The power gate bench charges VDDP from 0 V through the header, driven by the sequencer's gate and
the macro's buf_4, into the macro's own VDDP side: the row decoder, the column blocks, the sense
amplifiers, the replica, the extracted array's precharged bitlines and the estimated wire loads
(about 2.2 pF with the two plates). Its peak supply current is what your VDD supply sees at each
wake-up.

| Corner | inrush_ma | vddp_ramp_ns | vddp_load_pf |
|---|---|---|---|
| tt | 3.78 | 0.921 | 2.16 |
| ss | 2.30 | 1.392 | 2.25 |
| ff | 5.84 | 0.630 | 2.08 |
| sf | 3.27 | 0.939 | 2.16 |
| fs | 2.43 | 1.265 | 2.17 |

Every row of the specification is built and has a figure. `signoff/pending`, which `signoff run`
prints, is empty.

### Model

The model's figures come from the `model` bench of the same run. Its parameters come from block
simulations with the extracted array's wire loads, and the transistor access time from one fast
read of the whole macro on the extracted array. The wake-up time runs from SLEEP falling, with
VDDP collapsed, to the first read clocked 1 ns after READY, and the sleep current is at 85 °C.

| Corner | Fast access, model | Fast access, transistors | access_fast_error_pct | Slow access, model | Wake-up, model | Sleep current, model, 85 °C |
|---|---|---|---|---|---|---|
| tt | 1.727 ns | 1.724 ns | 0.19 | 2.098 ns | 6.70 ns | 0.252 µA |
| ss | 2.821 ns | 2.833 ns | 0.42 | 3.399 ns | 10.13 ns | 0.033 µA |
| ff | 1.192 ns | 1.193 ns | 0.10 | 1.461 ns | 5.05 ns | 1.755 µA |
| sf | 2.195 ns | 2.203 ns | 0.38 | 2.651 ns | 8.09 ns | 0.360 µA |
| fs | 2.222 ns | 2.213 ns | 0.42 | 2.696 ns | 8.35 ns | 0.299 µA |

The model's READY rises without the wake-up handshake after an access, as the sequencer's does,
and one handshake after the wake-up cycle's DONE after sleep. In the model's wake-up cycle RWLOFF
falls while RWL is high, as in the replica. The single read of the model bench follows a read of
the inverse word, where the access bench's timed read follows writes, so its transistor figure at
ss is 2.83 ns against the access bench's 2.90 ns. The model's sleep current holds VDDP at 0 V,
where the header leaks most, so at ff it reads 1.755 µA against the sleep bench's 1.592 µA with
VDDP settled. `doc/datasheet.rst` gives the model's records (sleep current against temperature,
wake-up against the VDDP left, access time against supply), which were not run again.

### Sequencer logic and flow

`seq_tb` passed 11794 checks on the RTL and 11794 on the netlist, with no failure and no unknown
output after reset. Among them, CLK runs bursts of 24 reads and writes at both speeds at each
period from 10 ns down to 1 ns in 0.5 ns steps, and every edge taken with READY high ran while
every edge with READY low was refused (379 taken and 77 refused on each view). At every 50 ps of
the model's 4.25 ns wake-up, SLEEP rises again (86 cases), RST_N pulses low for 1 ns (87 cases) or
a CLK edge comes with EN high (83 cases). Every case ends asleep with the header off, or awake
with no word line run, no clamp rises while its word line is driven or still high, and the next
wake-up and read work. `seq_flow` routed the sequencer with no violation, with a worst setup slack
of 0.036 ns at the slow Liberty corner (1.08 V, 125 °C), on the path from EN through the capture
enable to a capture flop, and a worst hold slack of 0.107 ns at the fast one (1.32 V, -40 °C),
both with the 5 % derate.


## The drawn array

`layout/array.py` places the six PCell transistors of one bitcell at the schematic's sizes, wires
them by hand-placed shapes and steps the cell over 16 rows and 16 columns, with a tie column at
both edges and after column 7. The cell is 1.85 by 4.0 µm and is symmetric under a 180° turn
about its centre, so q and qb see the same wiring. Neighbouring cells are mirrored about their
shared edges and share their supply contacts. BL and BLB run vertically on Metal2 and each word
line horizontally on Metal3, strapped to both pass-gate polys of every cell. Every port is
labelled on metal in the top cell.

![Drawn array](doc/array_layout.png)

The tile below shows the cells of rows 0 and 1 in columns 0 and 1 with the tie column at their
left, as the array steps them, with every drawn layer named.

![Two by two tile of bitcells](doc/bitcell_tile.png)

The figures below come from `signoff extract signoff/array.toml array` (Magic, capacitance
only), summed over the capacitors of each net, with coupling counted in full.

| Figure | Extracted | Estimate on the schematic |
|---|---|---|
| Bitline BL15 | 16.26 fF | 5 fF |
| Bitline BLB15, beside a tie column | 14.98 fF | 5 fF |
| Word line WL15 | 20.44 fF (20.26 to 20.44 fF over all rows) | 8 fF |
| Storage nodes q and qb of cell r15c15 | 0.949 and 0.954 fF (0.5 %) | |
| Worst q and qb difference over the 256 cells | 0.52 % | |
| Array area (`array.area_um2`) | 2308.3 µm² (35.60 x 64.84 µm) | |

About a third of a bitline's wire is coupling to the line of the mirrored neighbour column. The
replica bitline carries 19 fF and the replica word line 28 fF, so that both follow the extracted
array (see `doc/failures.rst`).

## The model

`model/fusarow.sv` is a real-number SystemVerilog model of the macro with the pins of
`ip/fusarow.sp`. Its package holds the equations. The fast and slow access times are the sums of
the stage delays of the access sequence (CLK to the capture flops and PRE_N, to WLEN at the
decoder, to the far word line, to SAE for the selected speed, to the output latch, to Q). The
wake-up time to READY is the header's turn-on plus the VDDP ramp to PWR_OK plus the replica-only
cycle plus the handshake to READY, and the first read adds 1 ns and the fast access. The sleep
current is the sum of each block's leakage, the cell's 256 times and the column block's and
sense amplifier's eight times. Delays are interpolated linearly in temperature between -40, 27
and 85 °C and leakage on a log scale. Around these equations a behavioural macro holds the
sequencer (RTL or netlist) and the array's contents and applies the same delays, so the logic
bench runs on it.

The `model` bench takes the parameters from block simulations at the corner being judged, through
signoff's header and netlist: a deck of the periphery with the far row and the far bit's two
columns of cells and the extracted wire load of every array line (woken from a collapsed VDDP,
then a slow and a timed fast read, or the wake-up alone at the other two temperatures), and a
deck of each block on its own supply in sleep with VDDP collapsed. It writes the parameter file,
runs the model in Icarus, and reads once at fast speed on the whole macro with the extracted array
to print `access_fast_error_pct`. The `model_sleep` bench runs only the leakage decks and the
sleep equation. `make records` writes the model's long records into `build/model/records`.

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
| READY | output | 1 while the macro accepts an access. It falls when an access is accepted and rises when its self-timed cycle ends, and it is low in sleep, during wake-up and in reset |
| VDD, VDDA, VSS | supply | VDD feeds the sequencer, the header and the output latches. VDDA feeds the array |

| Timing rule | Value |
|---|---|
| CLK period | at least 10 ns (100 MHz), which keeps READY high for at least 1 ns before every edge at every corner |
| A CLK edge while READY is low | ignored, captures nothing |
| SLEEP rising to the next CLK edge that it must block | at least 1 ns |
| READY rising to the first CLK edge | at least 1 ns |
| EN after SLEEP rises, and while RST_N is low | low until READY is high |
| CLK while SLEEP is high | held low or high |
| EN, WE, A, D and SPEED to CLK rising (setup) | at least 0.8 ns, the least that a bench has used (wake, every corner); no setup sweep has been run |
| EN, WE, A, D and SPEED after CLK rising (hold) | at least 0.3 ns, the sequencer's flow constraint; every bench holds them for 5 ns |

READY falls after every accepted edge and rises again when the access's self-timed cycle ends. A
CLK edge while READY is low is refused. It captures nothing and starts nothing, so an edge that
comes too early is seen, not lost.

An access that was accepted before SLEEP rose completes, and Q takes its data, before the clamps,
isolation and header act. While you hold SLEEP high the periphery supply VDDP decays and the
array keeps its data. When SLEEP falls, the header turns on, a replica-only cycle checks the
periphery, and READY rises.

## Building and checking

You need the tools of the machine: ngspice 45, Yosys with read_slang, Icarus Verilog, KLayout with
its Python module, Magic and Netgen, GNU make, Python 3 with pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from
`signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer and writes its SPICE view into `build/rtl`, draws the array into `build/layout/array.gds`, and types out the array schematic, the array contents, the margin benches and the model's includes |
| `make sim` | Runs the access bench at typical through `signoff sim` (writes and reads at both speeds on the extracted array) and prints its figures. It took 479 CPU seconds (8.0 minutes) alone on the machine at commit b8ec0ad, over the 5 minutes that the design review asks (G8 in `doc/design_review.rst`) |
| `make test` | The unit tests, the sequencer's Icarus smoke bench on the RTL and on the netlist, then `signoff run` on `signoff/fusarow.toml` on all cores but one and, at the same time on two cores, on `signoff/array.toml`, whose log follows |
| `make march` | Runs the march at typical, once per speed |
| `make period` | Walks the `access` bench's CLK period down in 0.5 ns steps at each corner and writes the least period that passes into `build/period/least_period.md` |
| `make records` | Runs the model bench at ff, at ss and at tt for 1.08, 1.2 and 1.32 V, and writes the model's long records into `build/model/records` |
| `make plots` | Runs a short wake-up from a collapsed VDDP at tt and draws the datasheet's plots into `doc/` from the last `signoff run` and the model's records (needs matplotlib) |
| `make flow` | Takes the sequencer through the kit's stock OpenROAD flow into `build/flow` |
| `make doc/array_layout.png` | Redraws the array and its plot |
| `make doc/bitcell_tile.png` | Redraws the array and the plot of a 2 x 2 tile of its cells |

`.ci/run` installs the Debian and Python packages that the checks use when they are missing,
checks the tools of the image, calls `make all` and `make test`, and prints its wall and CPU time.

## Benches

Every macro bench drives the pins through kit buffers from sources with 100 ps edges, feeds each
supply pin through 1 ohm, and loads each Q pin with a kit buffer input and 20 fF. These parts are
written once, in `benches/macro.inc`, and the input sources in `benches/pins.inc`. A deck lists its
accesses as data, one entry per access (slot, write or read, address, data and speed), and
`benches/sequence.ctl` turns that list into the waveform of every pin before the run. After the
run, `benches/reads.ctl` checks each read against the bench's own copy of the array and checks that
Q holds the last read word through every later write, `benches/qtime.ctl` times the last Q bit to
change, `benches/cycle.ctl` times an access's self-timed cycle from CLK to READY's return,
`benches/edges.ctl` times the far word line, SAE and PRE_N of a read and keeps the least precharge
gaps, `benches/ready.ctl` checks DONE, RWLOFF and PRE_N as READY rises, and `benches/cells.ctl`
checks both storage nodes of every cell. Each of these is written in the ngspice control language,
most of them as loops over bits, reads or cells, and each has its tests in
`tests/test_bench_measures.py` or `tests/test_wake_measures.py`. The macro benches start from the
array contents of `benches/array_contents.inc`, which `scripts/gen_array.py` types out with the
array's schematic.

The wake bench delays copies of READY in XSPICE buffers, through a flop that READY's first rise
sets and SLEEP clears, so that its first CLK edge comes 1 ns after READY at its source (about 1.37 ns at the pins at ss), and its collapsed case uses a bench
switch of 100 ohm on VDDP during the second sleep. The wake and sleep benches take steps of up to
10 ns while the clock is stopped and VDDP decays, and of at most 1 ns around every access, wake-up
and sleep entry. Every bench runs with Gear integration, KLU and `reltol=5e-4`, with two
exceptions (`doc/failures.rst`). The access bench runs at `reltol=1e-4`, because at 5e-4 six of its
twenty runs stopped with 'timestep too small', and with trapezoidal integration, which gave every
figure of Gear's within 1.2 % there in three quarters of the CPU time. The march runs with Gear
at `reltol=5e-4`, because under trapezoidal integration its fast-speed run stopped with 'timestep
too small' (`doc/failures.rst`). The wake bench sets
`xtrtol=3`, because its XSPICE buffers would otherwise make ngspice take `trtol=1` for the whole
deck, where every other bench runs at the default of 7.

| Bench | Figures | Corners | CPU time of one run |
|---|---|---|---|
| access | t_fast_ns, t_slow_ns, split_slow_mv, errors, split_gain, wl_sae_ratio, the precharge gaps, cycle_fast_ns, cycle_slow_ns and accesses_run | all five, and ss and sf with two mismatch samples | 504 to 576 s, mismatch samples 463 to 492 s |
| march | errors, over 32 writes, 32 reads and 4 writes and reads of the inverse | tt, once per speed | 2764 and 2856 s |
| snm | rsnm_m4s_mv, rsnm_m6s_mv, distributions | all five, two samples | 35 to 40 s of wall time |
| wm | wm_m4s_mv, distributions | all five, two samples | 58 to 65 s of wall time |
| wake | t_wake_ns, retained, sleep_read_errors, first_read_errors, ready_order, wake_cycle | all five | 647 to 759 s |
| sleep | i_sleep_ua over three sleeps, settled VDDP and its drift, sleep_in_wake_cycle | ff | 745 s |
| power | i_supply_ua | tt | 465 s |
| powergate | inrush_ma, vddp_ramp_ns, vddp_load_pf | all five | 29 to 35 s |
| column | errors, split, SAE to Q, Q held through writes | all five | 21 to 23 s of wall time |
| detector | rising and falling trip of PWR_OK, hysteresis, margin over the isolation gates | all five | 3 s of wall time |
| array_rw | errors, reads, smallest split at SAE | all five (array configuration) | 764 to 1066 s of wall time, two at a time beside the macro's runs |
| rules | largest LU.b tie distance, wide-metal spacing violations | one, repeated at each corner by signoff | 3 s of wall time |
| model | the model's access time per speed, wake-up time and sleep current at -40, 27 and 85 °C, the transistor access time and access_fast_error_pct, and every parameter | all five | 380 to 436 s over its eight decks |
| model_sleep | block leakage at -40, 27 and 85 °C and the model's sleep current | ff | 33 s |
| sleep_write | wrong words after SLEEP rises 0.15 ns before a write's edge | ss | 111 s |
| seq_tb | failures and unknown_outputs of the sequencer's logic bench, RTL and netlist | one | 3 s of wall time |
| seq_flow | route_violations, setup_slack_ns, hold_slack_ns | one | 54 s of wall time on two threads |

Every figure in that column comes from the `.ci/run` of commit 9d62ef4, with eight or nine runs at
a time on eight cores. A CPU time is ngspice's own analysis time, printed by `rusage` at the end of
each run, summed over the decks of a run for the model. Benches that print no `rusage` are given
as the wall time of their run folder, from its first file to its last. The same decks took about
half the CPU time of the CI of commit 48ea757 (the `access` runs 504 to 576 s against 816 to
1000 s), so the machine of that run was slower.

The `.ci/run` of commit 9d62ef4 started at 08:14 on eight cores, on a clean clone with an empty
HOME and nothing else running, and ended after 3100 s (51.7 minutes) of wall time with exit 0. Its
`times` line gives 366.4 CPU minutes of user time and 0.8 of system time for its children, 367
CPU minutes in all. That is inside the budget of 75 minutes of wall time and over the budget of
350 CPU minutes, by 17 minutes. The largest shares are the march (94 CPU minutes over its two
runs), `array_rw` (80 minutes by wall time), the access runs (76) and the wake runs (58). The
macro's spec check took 2868 s and its fault check 191 s, and the array's spec check 2770 s.

## Planted faults

Each fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project.

| Fault | Configuration | Slip | Aimed at | Status |
|---|---|---|---|---|
| colio_read_select_slip | fusarow | the read selects of the column pairs are decoded from the wrong polarity of CSEL | row column_function | caught by row column_function in the fault check of the CI run of 9d62ef4 (5 wrong bits at every corner) |
| colio_write_mux_slip | fusarow | the true bitline of column 1 is wired to the complement data line | row column_function | caught by row column_function in the fault check of the CI run of 9d62ef4 (1 or 2 wrong bits at every corner) |
| array_bitline_via_slip | array | the bitline Via1 is drawn in the q half of the cell only, so no BLB line reaches its pass gates | LVS | caught by LVS in the fault check of the array configuration in the CI run of 9d62ef4 |
| sequencer_precharge_release_slip | fusarow | the precharge release of the wake cycle takes WAKE_DONE in place of WAKE_TAIL, so after wake-up PRE_N falls before RWLOFF shows the word line off | row logic_bench | caught by row logic_bench in the fault check of the CI run of 9d62ef4 (4326 failed checks over both views) |
| fusarow_header_driver_supply_slip | fusarow | the header's gate driver sits on VDDP in place of VDD, so HDR falls with VDDP in sleep and the header turns back on | row model_sleep_current | caught by row model_sleep_current in the fault check of the CI run of 9d62ef4 (model sleep current 6503 µA at ff, with VDDP held at 0 V and the header on) |
| powergate_header_width_slip | fusarow | the header is drawn 200 µm wide in place of 20 µm | row inrush | caught by row inrush in the fault check of the CI run of 9d62ef4 (12.66 mA at ff against 10 mA; 5.47 to 9.00 mA at the other corners, against 2.30 to 5.84 mA with the 20 µm header) |

## Files

| Path | Content |
|---|---|
| `ip/` | One block a file: bitcell, array (typed out by `scripts/gen_array.py`), rowdec, colio, senseamp, replica, powergate, and the top level |
| `layout/array.py` | The drawn array, a KLayout script on the kit's PCells |
| `rtl/sequencer.sv` | The sequencer |
| `model/fusarow.sv` | The real-number model of the macro: its equations and a behavioural macro around the sequencer |
| `flow/` | The sequencer's run through the kit's stock OpenROAD flow: script, configuration, SDC and post-CTS step |
| `scripts/` | Sequencer build and SPICE view writer, the array writer (schematic and contents), the margin bench writer, the model bench with its include writer and records, the datasheet plots |
| `scripts/period_sweep.py` | The least CLK period sweep of `make period` |
| `benches/` | ngspice decks, written by hand, and the includes that they share (`*.inc`, and `*.ctl` for control lines). Typed out by scripts: `array_contents.inc` and `array_rw_contents.inc` by `scripts/gen_array.py`, `snm.sp`, `snm_cells.inc`, `wm.sp` and `wm_cells.inc` by `scripts/gen_margin_decks.py`, and `model_top.inc`, `model_top_path.inc`, `model_array_path.inc` and `model_drivers.inc` by `scripts/gen_model_decks.py`. The model's Icarus benches and the logic bench `seq_tb` with its script |
| `tools/margins.py` | SNM and write-margin extraction and statistics |
| `tools/rules.py` | The project's own measurement of LU.b and the wide-metal spacing rules on a GDS |
| `signoff/` | The two configurations (`fusarow.toml` of kind models, `array.toml` of kind analog), the locked limits and the pending list |
| `doc/` | The design review table, the design failures, the crossings and the array's plot |
| `tests/` | Unit tests, the sequencer smoke bench, test inputs (`tests/cases`) and planted faults (`tests/faults`) |
