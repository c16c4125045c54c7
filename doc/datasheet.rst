Fusarow datasheet
=================

Fusarow is a 256-bit single-port 6T SRAM hard macro of 32 words by 8 bits on IHP SG13G2, built
from 1.2 V sg13_lv devices. It runs from 1.08 to 1.32 V and from -40 to 85 °C. An access starts
on the rising edge of CLK and is timed by a replica bitline, so sense enable follows the cell
current over process, supply and temperature. You can choose between a fast read and a slow read
with twice the bitline split. Between accesses you can put the macro to sleep. A PMOS header then
switches the periphery off, the array keeps its data on VDDA, and always-on clamps hold every word
line low. The macro wakes without a clock and raises READY when it accepts an access again.

The array is 16 rows by 16 columns. A[4:1] selects the row and A[0] selects one column of each
bit's pair, so bit i of a word is stored in column 2i + A[0]. Each bit has its own column block and
sense amplifier. The sequencer is synthesised onto sg13g2_stdcell and stays on VDD.

Block diagram
-------------

::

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

Pins
----

The top subcircuit is ``fusarow CLK EN WE SPEED SLEEP RST_N A0 A1 A2 A3 A4 D0 ... D7 Q0 ... Q7
READY VDD VDDA VSS`` in ``ip/fusarow.sp``.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - A rising edge starts an access when EN and READY are high.
   * - EN
     - input
     - Access enable, sampled on CLK.
   * - WE
     - input
     - 1 writes and 0 reads, sampled on CLK.
   * - A[4:0]
     - input
     - Word address, sampled on CLK.
   * - D[7:0]
     - input
     - Write data, sampled on CLK.
   * - SPEED
     - input
     - 0 selects the fast read and 1 the slow read, sampled on CLK.
   * - SLEEP
     - input
     - 1 requests sleep. It is asynchronous.
   * - RST_N
     - input
     - Asynchronous sequencer reset, active low.
   * - Q[7:0]
     - output
     - Read data, held until the next read, through writes and through sleep.
   * - READY
     - output
     - 1 while the macro accepts an access. It falls when an access is accepted and rises when
       that access's self-timed cycle ends, and it is low in sleep, during wake-up and in reset.
   * - VDD
     - supply
     - Sequencer, header, isolation gates, output latches and the VDDP detector.
   * - VDDA
     - supply
     - Array and replica cells. You must tie VDDA to VDD.
   * - VSS
     - supply
     - Ground of every block.

The periphery supply VDDP is internal. It is the drain of the header and feeds the row decoder,
the column blocks, the sense amplifiers and the replica.

Timing rules
------------

.. list-table::
   :header-rows: 1
   :widths: 65 35

   * - Rule
     - Value
   * - CLK period
     - at least 10 ns (100 MHz)
   * - A CLK rising edge while READY is low
     - ignored, captures nothing
   * - EN, WE, A, D and SPEED setup to CLK rising
     - at least 0.8 ns
   * - EN, WE, A, D and SPEED hold after CLK rising
     - at least 0.3 ns
   * - SLEEP rising to the next CLK rising edge that it must block
     - at least 1 ns
   * - READY rising to the first CLK rising edge
     - at least 1 ns
   * - EN after SLEEP rises, and while RST_N is low
     - low until READY is high
   * - CLK while SLEEP is high
     - held low or high

The CLK period of 10 ns keeps READY high for at least 1 ns before every edge at every corner, as
the READY-to-CLK rule asks. The longest self-timed cycle is a slow read's at ss, which ends
7.64 ns after CLK rising, because a slow read's cycle ends only after both replica sections have
been precharged again. The ``access`` bench runs at 10 ns at every corner in CI and prints the
cycle of its timed reads, from CLK rising to READY rising at the pins.

Source: ``access`` bench, ``.ci/run`` of commit 9d62ef4, extracted array, no mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast read cycle
     - Slow read cycle
     - READY high before the next edge at 10 ns
   * - tt
     - 3.94 ns
     - 4.73 ns
     - 5.27 ns
   * - ss
     - 6.38 ns
     - 7.64 ns
     - 2.36 ns
   * - ff
     - 2.76 ns
     - 3.31 ns
     - 6.69 ns
   * - sf
     - 4.95 ns
     - 5.88 ns
     - 4.12 ns
   * - fs
     - 5.09 ns
     - 6.12 ns
     - 3.88 ns

``make period`` walks the ``access`` bench's period down in 0.5 ns steps from a period that passes
until a figure is missed or an access does not run. The table below is its record of an earlier
tree. In every failing run the second of two slow reads found READY low and was refused. The
sweep judged only whether every access ran, not the READY-to-CLK rule, so its periods are not
periods that you can use. At ss its 8.5 ns breaks the rule. With an 8.5 ns period at ss the slow
read that follows a slow read was still taken, but its edge came only 0.86 ns after READY rose,
so whether it is taken rests on a few tenths of a nanosecond. Against the cycles above, the
sweep's periods at tt, ff and fs also leave READY high for less than 1 ns before the edge.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Corner
     - Least period that passed
     - Next step down
     - Why the next step fails
   * - tt
     - 5.5 ns
     - 5.0 ns
     - the second slow read is refused
   * - ss
     - 8.5 ns
     - 8.0 ns
     - the second slow read is refused
   * - ff
     - 4.0 ns
     - 3.5 ns
     - the second slow read is refused
   * - sf
     - 7.0 ns
     - 6.5 ns
     - the second slow read is refused
   * - fs
     - 7.0 ns
     - 6.5 ns
     - the second slow read is refused

Source: ``make period`` on the working tree before commit 661853a, with the second replica word
line at 136 dummy gates in place of the final 128 (about 10 ps of the slow read's cycle),
extracted array, no mismatch. The 8.5 ns run at ss is a ``signoff sim`` of the ``access`` bench on
the circuit of commit 9d62ef4.

The setup time of 0.8 ns is the least that a testbench has applied (the wake bench, at every
corner). No setup sweep has been run, so treat it as a tested value and not as a characterised
limit. The hold time of 0.3 ns is the constraint under which the sequencer closes timing in the
kit's OpenROAD flow. Every transistor bench holds the inputs for 5 ns.

Operation
---------

Read
~~~~

Raise EN with WE low and the address on A, then clock. The input flops capture A, WE and SPEED,
precharge is released, and the selected word line and the replica word line rise together. The
replica cells discharge the replica bitline, and when it crosses its detector threshold the sense
amplifiers fire and the output latches drive Q. The word line then falls, and precharge starts
again only after the far end of the replica word line is low. The whole cycle is self-timed.

With SPEED low (fast read), one replica section times sense enable. With SPEED high (slow read),
the signal passes through a second, identical section, so the time from word line to sense enable
doubles and the bitline split grows with it. Use the slow read where you want more
margin against sense amplifier offset, and the fast read where access time matters.

Q changes only on a read. It keeps the last read data through writes and through sleep.

Write
~~~~~

Raise EN and WE with the address on A and the data on D, then clock. The write drivers pull the
bitline of each selected column low for the length of the replica-timed word-line pulse. The sense
amplifiers do not fire, so Q is unchanged.

Back-to-back accesses
~~~~~~~~~~~~~~~~~~~~~

READY falls soon after an accepted edge (0.96 ns at ss in a scratch run of the ``access`` bench)
and rises again once the replica
bitlines are precharged and DONE has fallen. A CLK edge while READY is low is refused. It captures
no address, data or access type and starts nothing, and READY stays low, so you can see that the
access did not run. A period of at least 10 ns keeps every edge inside READY's high time at every
corner.

Sleep
~~~~~

Raise SLEEP to enter sleep. READY falls at once, so no later CLK edge is accepted. An access that
was accepted before SLEEP rose completes, and Q takes its data. The sequencer then raises the word
line clamps and the isolation gates and switches the header off. VDDP decays while the array keeps
its data on VDDA. You must hold EN low from SLEEP rising until READY is high again.

Hold CLK still while SLEEP is high. The sequencer stays on VDD, so a running CLK adds its switching
current, and the sleep current is specified with CLK stopped.

A CLK edge less than 1 ns after SLEEP rises may or may not start an access, and either way no word
is damaged. In the ``sleep_write`` bench at ss (``.ci/run`` of commit 9d62ef4, extracted array)
SLEEP rose 0.15 ns before a write's edge. The write was accepted and completed whole, the macro
went to sleep, and no other word changed.

Wake-up
~~~~~~~

Lower SLEEP to wake the macro. The header turns on and VDDP charges, with precharge on so that the
bitlines and sense nodes recover with it. When the VDDP detector raises PWR_OK, the sequencer runs
one replica-only cycle with every array word line still clamped. Its completion shows that the
decoder, the replica path and the precharge work at the present VDDP. The sequencer then releases
the clamps and the isolation gates and raises READY. No clock is needed, and CLK edges while READY
is low are ignored. The wake-up time is measured from SLEEP falling to the last Q bit of the first
fast read, clocked 1 ns after READY.

You can raise SLEEP again at any point of the wake-up. Before PWR_OK rises, the macro enters sleep
as it does from idle. Once the replica-only cycle has started, it runs to its end, and the sequencer
raises the replica clamp and the isolation and switches the header off only after DONE has been
seen and the replica word line is low again.

Reset
~~~~~

RST_N low forces the header on, precharge on, every word line and the sense enable off, the clamps
and isolation on, and READY low. A word that is being written when RST_N falls is lost. After
RST_N rises, the macro reaches READY without a clock.

Electrical characteristics
--------------------------

The figures are checked at five corners. Passives are the kit's typical values unless named.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD and VDDA
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.20 V
     - 27 °C
     - typical
   * - ss
     - ss
     - 1.08 V
     - -40 °C
     - wcs
   * - ff
     - ff
     - 1.32 V
     - 85 °C
     - bcs
   * - sf
     - sf
     - 1.08 V
     - -40 °C
     - typical
   * - fs
     - fs
     - 1.08 V
     - 85 °C
     - typical

The table below gives the limits of the specification and the worst figure over the corners. The
figures come from one ``.ci/run`` of commit 9d62ef4. In that run every macro bench simulates the
drawn array as its extracted layout (capacitance only) and the periphery as its schematic with
estimated wire loads. The cell margins come from the bitcell schematic with the kit's mismatch on
every transistor.

.. list-table::
   :header-rows: 1
   :widths: 22 16 12 20 30

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source
   * - access_fast
     - at most 5 ns
     - 2.90 ns
     - ss
     - extracted array
   * - access_slow
     - at most 10 ns
     - 3.47 ns
     - ss
     - extracted array
   * - split_slow
     - at least 120 mV
     - 329 mV
     - sf
     - extracted array
   * - function_corners
     - 0 errors
     - 0
     - every corner
     - extracted array
   * - function_typical
     - 0 errors
     - 0
     - tt, both speeds
     - extracted array
   * - rsnm_4sigma
     - at least 40 mV
     - 57.9 mV
     - ff, sample 2
     - schematic with mismatch
   * - wm_4sigma
     - at least 100 mV
     - 309.4 mV
     - ss, sample 1
     - schematic with mismatch
   * - wake
     - at most 20 ns
     - 10.48 ns
     - ss
     - extracted array
   * - retention
     - 1
     - 1
     - every corner
     - extracted array
   * - sleep_current
     - at most 2 µA
     - 1.592 µA
     - ff
     - extracted array
   * - supply_current
     - at most 400 µA
     - 265.8 µA
     - tt
     - extracted array
   * - model_agreement
     - at most 15 %
     - 0.42 %
     - fs
     - model against one read on the extracted array
   * - logic_bench
     - 0 failures
     - 0
     - RTL and netlist
     - Icarus, around the model
   * - logic_reset
     - 0 unknown outputs
     - 0
     - RTL and netlist
     - Icarus, around the model
   * - flow_violations
     - 0
     - 0
     - routed sequencer
     - kit's OpenROAD flow
   * - flow_setup
     - at least 0 ns
     - 0.036 ns
     - slow Liberty corner
     - kit's OpenROAD flow, 5 % derate
   * - flow_hold
     - at least 0 ns
     - 0.107 ns
     - fast Liberty corner
     - kit's OpenROAD flow, 5 % derate
   * - wake_stretch (stretch)
     - at most 10 ns
     - 10.48 ns
     - ss
     - extracted array, missed
   * - rsnm_6sigma (stretch)
     - at least 0 mV
     - 28.9 mV
     - ff, sample 2
     - schematic with mismatch

Read access
~~~~~~~~~~~

The access bench reads the cell farthest from the decoder and the sense amplifiers at both speeds
with every Q bit toggling, writes, checks that Q holds through the write, and reads again. The
access time runs from CLK rising at the pin to the last Q bit valid. The split is the bitline
difference at sense enable.

Source: ``access`` bench, ``.ci/run`` of commit 9d62ef4, extracted array, at a 10 ns CLK period.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast access (ns)
     - Slow access (ns)
     - Fast split (mV)
     - Slow split (mV)
     - Errors
   * - tt
     - 1.77
     - 2.11
     - 268
     - 589
     - 0
   * - ss
     - 2.90
     - 3.47
     - 219
     - 376
     - 0
   * - ff
     - 1.22
     - 1.48
     - 281
     - 632
     - 0
   * - sf
     - 2.23
     - 2.67
     - 204
     - 329
     - 0
   * - fs
     - 2.29
     - 2.74
     - 275
     - 652
     - 0

With the kit's mismatch on every transistor, the same bench read every bit correctly at ss and sf,
two samples each. The fast access time was 2.86 to 2.91 ns at ss and 2.22 to 2.24 ns at sf, and
the smallest slow split was 284 mV (ss, sample 1).

Cell margins
~~~~~~~~~~~~

Each margin run holds 500 cells for each storage state at 1.08 V, aged by a 30 mV threshold
shift on the devices that the stored data holds on. Read SNM comes from butterfly curves and
write margin from bitline write-trip sweeps. Each figure is the sample mean minus 4 or 6 standard
deviations in the worse storage state.

Source: ``snm`` and ``wm`` benches, ``.ci/run`` of commit 9d62ef4, bitcell schematic with mismatch.
The cell and the seeds are those of the CI of commit b8ec0ad, and every figure is unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read SNM, mean - 4σ (mV)
     - Read SNM, mean - 6σ (mV)
     - Write margin, mean - 4σ (mV)
   * - tt
     - 120.9, 115.1
     - 95.2, 86.6
     - 407.4, 408.2
   * - ss
     - 168.4, 164.0
     - 142.3, 135.8
     - 309.4, 310.0
   * - ff
     - 64.7, 57.9
     - 39.0, 28.9
     - 494.4, 495.4
   * - sf
     - 161.4, 156.3
     - 135.1, 127.6
     - 320.3, 321.3
   * - fs
     - 76.5, 70.0
     - 51.1, 41.5
     - 487.4, 488.3

Each cell gives samples 1 and 2, in that order.

Wake-up and retention
~~~~~~~~~~~~~~~~~~~~~

The wake bench wakes the macro twice, once after 1 µs of sleep and once from a VDDP that a bench
switch discharged during the second sleep. It reports the worse of the two. Retention is judged on
all 256 storage nodes and on the first reads after each wake.

Source: ``wake`` bench, ``.ci/run`` of commit 9d62ef4, extracted array.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up (ns)
     - After 1 µs of sleep (ns)
     - From a collapsed VDDP (ns)
     - Data retained
   * - tt
     - 7.01
     - 6.38
     - 7.01
     - yes
   * - ss
     - 10.48
     - 9.60
     - 10.48
     - yes
   * - ff
     - 5.31
     - 4.86
     - 5.31
     - yes
   * - sf
     - 8.41
     - 7.71
     - 8.41
     - yes
   * - fs
     - 8.75
     - 7.91
     - 8.75
     - yes

The wake bench also ran once at the four crossings of ``doc/crossings.rst``, outside CI, on the
circuits of commit 661853a, before the sequencer's isolation term changed. Its worst wake-up there
was 10.81 ns at ss_hot (slow transistors, 1.08 V, 85 °C), where the header is weakest, with every
cell retained. The crossings were not run again with the present sequencer.

Supply currents
~~~~~~~~~~~~~~~

The sleep bench runs at ff, where leakage is highest. It sleeps three times for 20 µs with CLK
stopped and reports the largest settled current. Before its second sleep SLEEP falls and rises
again 1.39 ns later at the pins, inside the wake-up's replica-only cycle. The power bench runs at
tt with alternating fast reads and writes at 100 MHz.

Source: ``sleep`` and ``power`` benches, ``.ci/run`` of commit 9d62ef4, extracted array.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Value
   * - Sleep current, Q all ones after a read
     - ff
     - 1.527 µA
   * - Sleep current after SLEEP cut the wake-up's replica-only cycle
     - ff
     - 1.527 µA
   * - Sleep current, Q all zeros after a write of ones
     - ff
     - 1.592 µA
   * - Settled VDDP in sleep
     - ff
     - 0.178 V
   * - Supply current, 100 MHz, alternating reads and writes
     - tt
     - 265.8 µA

Wake-up inrush
~~~~~~~~~~~~~~

Each wake-up charges VDDP and everything on it from VDD through the header, so your VDD supply
sees a current peak when SLEEP falls. The power gate bench charges VDDP from 0 V, as after a long
sleep, with the header driven by the sequencer's gate and its buf_4. The load is the macro's own
VDDP side (row decoder, column blocks, sense amplifiers, replica, the extracted array's precharged
bitlines and the estimated wire loads), about 2.2 pF with the two decoupling plates. Design your
VDD supply for the peak below. The ramp runs from HDR falling to VDDP at 90 % of VDD.

Source: ``powergate`` bench, ``.ci/run`` of commit 9d62ef4, extracted array, schematic periphery.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak current from VDD (at most 10 mA)
     - VDDP ramp (at most 2.5 ns)
     - Charge drawn into VDDP over VDDP
   * - tt
     - 3.78 mA
     - 0.921 ns
     - 2.163 pF
   * - ss
     - 2.30 mA
     - 1.392 ns
     - 2.252 pF
   * - ff
     - 5.84 mA
     - 0.630 ns
     - 2.077 pF
   * - sf
     - 3.27 mA
     - 0.939 ns
     - 2.156 pF
   * - fs
     - 2.43 mA
     - 1.265 ns
     - 2.170 pF

Rows not met or not built
-------------------------

Every row of the specification is built and printed with a figure. The row below is not met. It
is a stretch row, so it gates nothing, and ``signoff/pending`` is empty.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row or check
     - Reason
   * - wake_stretch (stretch)
     - Missed at ss, 10.48 ns against 10 ns (``.ci/run`` of commit 9d62ef4), after three recorded
       attempts. It is met at tt, ff, sf and fs.

Checks that do not apply
------------------------

The specification asks for the stability of each feedback amplifier and the start-up of each
self-biased block. Fusarow has neither. The sense amplifier is a regenerative latch and the VDDP
detector is a Schmitt trigger with no bias current, so there are no stability or start-up rows.

Model
-----

The real-number model gives access time per speed, wake-up time and sleep current from parameters
that block simulations make at each corner. Its fast access time is compared with the transistors
at each corner, and the specification allows at most 15 % between them.

Source: ``model`` bench, ``.ci/run`` of commit 9d62ef4. The model's parameters come from block
simulations with the extracted array's wire loads, and the transistor access time from one fast
read of the whole macro with the extracted array. The wake-up time is to the first read clocked
1 ns after READY, from a collapsed VDDP, at the corner's temperature. The sleep current is at the
corner's process and supply and 85 °C, with VDDP collapsed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast access, model (ns)
     - Fast access, transistors (ns)
     - Error (%)
     - Slow access, model (ns)
     - Wake-up, model (ns)
     - Sleep current at 85 °C, model (µA)
   * - tt
     - 1.727
     - 1.724
     - 0.19
     - 2.098
     - 6.70
     - 0.252
   * - ss
     - 2.821
     - 2.833
     - 0.42
     - 3.399
     - 10.13
     - 0.033
   * - ff
     - 1.192
     - 1.193
     - 0.10
     - 1.461
     - 5.05
     - 1.755
   * - sf
     - 2.195
     - 2.203
     - 0.38
     - 2.651
     - 8.09
     - 0.360
   * - fs
     - 2.222
     - 2.213
     - 0.42
     - 2.696
     - 8.35
     - 0.299

Sequencer logic and flow
~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench ``seq_tb`` runs the sequencer's RTL and its synthesised netlist in Icarus around
the model. It resets from unknown values, writes and reads every word at both speeds, checks the
order of PRE_N, WLEN, the word line, SAE and RWLOFF on every access, checks that Q holds through
writes and sleep, sleeps and wakes, and sweeps SLEEP over ±1 ns around a read's and a write's CLK
edge in 20 ps steps. At every 50 ps of a wake-up it raises SLEEP again, pulses RST_N for 1 ns, or
clocks an edge with EN high, and checks that the macro ends asleep with the header off or awake
with no word line run, that no clamp rises while its word line is driven or still high, and that
the next wake-up and read work. It also clocks bursts of reads and writes at every period from
10 ns down to 1 ns in 0.5 ns steps and checks that every edge taken with READY high runs and every
other is refused. The flow check ``seq_flow`` takes the RTL through the kit's stock OpenROAD
flow with a 10 ns clock, the pin rules as input delays and a 5 % derate, and times the routed
block at the flow's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners.

Source: ``seq_tb`` and ``seq_flow`` benches, ``.ci/run`` of commit 9d62ef4.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Checks passed, RTL and netlist
     - 11794 and 11794
   * - Failed checks (row logic_bench)
     - 0
   * - Unknown outputs after reset (row logic_reset)
     - 0
   * - Routing violations (row flow_violations)
     - 0
   * - Worst setup slack, slow corner (row flow_setup)
     - 0.036 ns
   * - Worst hold slack, fast corner (row flow_hold)
     - 0.107 ns

Model records
~~~~~~~~~~~~~

Records too long for a CI run come from the model. ``make records`` runs the ``model`` bench at ff,
at ss, and at tt for three supplies, and writes the records into ``build/model/records``. The
figures below are from the ``make records`` run of commit f14cabd.

Access time against supply at tt, 27 °C. The transistor figure is the single fast read of the whole
macro that the bench makes at each supply.

.. list-table::
   :header-rows: 1

   * - VDD and VDDA
     - Fast access, model (ns)
     - Slow access, model (ns)
     - Fast access, transistors (ns)
     - Error (%)
   * - 1.08 V
     - 2.166
     - 2.596
     - 2.189
     - 1.07
   * - 1.20 V
     - 1.707
     - 2.051
     - 1.708
     - 0.05
   * - 1.32 V
     - 1.409
     - 1.697
     - 1.409
     - 0.01

Wake-up time to READY at ss, -40 °C, against the VDDP left when SLEEP falls. A collapsed VDDP gives
6.42 ns and a VDDP at 60 % of VDD gives 6.00 ns, because the header's RC ramp from a higher start
saves only the early part of the ramp, and the replica-only cycle and the handshake take 4.8 ns of
the total at that corner. Add 1 ns and the fast access time for the first read.

Sleep current at ff, 1.32 V, against temperature: 0.052 µA at -40 °C, 0.233 µA at 25 °C,
0.529 µA at 50 °C and 1.729 µA at 85 °C (plot below). The model holds VDDP at 0 V in sleep, where
the header leaks most, so it reads above the ``sleep`` bench's 1.569 µA at 85 °C, which lets VDDP
settle at 0.178 V.

Plots
-----

``make plots`` draws the first four plots with ``scripts/plot_datasheet.py`` from the last
signoff run in ``build/signoff/fusarow``, the model's records in ``build/model/records`` and the
wake-up waveform run. The plots here were drawn from the ``.ci/run`` of commit 16f7cf5, the
``make records`` run of commit f14cabd and a ``make wake-waveform`` run of commit 16f7cf5, so
the access and wake-up plots differ from the tables above, which come from commit 9d62ef4, by the
solver settings and circuits changed since: by up to 1.5 % in access and 1 % in wake-up time.
``make doc/array_layout.png`` and ``make doc/bitcell_tile.png`` draw the last two.

.. figure:: access_time.png

   Fast and slow read access time at each corner, from the ``access`` bench on the extracted
   array. The dashed lines are the limits of 5 ns and 10 ns.

.. figure:: margins.png

   Read SNM and write margin of every cell in the worst run, both storage states, from the
   ``snm`` and ``wm`` benches on the bitcell schematic with mismatch. The dashed line is the
   limit and the dotted line the sample mean minus 4 standard deviations of the worse state.

.. figure:: wake_waveform.png

   Wake-up from a collapsed VDDP at tt on the extracted array. ``make wake-waveform`` runs a
   shortened copy of the wake bench, with one sleep of 200 ns in which a bench switch discharges
   VDDP, and keeps the waveform in ``build/datasheet``. In that run the macro woke in 7.04 ns,
   against 7.06 ns in the full wake bench of the same commit, and both reads after the wake were
   correct.

.. figure:: sleep_current.png

   Sleep current against temperature from the model at ff and 1.32 V, with VDDP collapsed, and
   the limit of 2 µA at 85 °C.

.. figure:: array_layout.png

   The drawn 16 x 16 array with its three tie columns, from ``layout/array.py``.

.. figure:: bitcell_tile.png

   A 2 x 2 tile of the drawn array (rows 0 and 1, columns 0 and 1) with the tie column at its
   left, every drawn layer named and a 1 µm scale bar. Each cell holds its six PCell transistors
   and is symmetric under a 180° turn about its centre.
