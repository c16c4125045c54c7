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

RESULTS_TABLE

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
| EN | low from SLEEP rising, and while RST_N is low, until READY has been high for 1 ns |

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

BENCH_TABLE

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
