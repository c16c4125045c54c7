Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete
cases through it and reported only faults that they could show. A second reading of the plan
added cases C1 to C5. The table keeps each finding, its failing case, its severity, the fix and
the test or run that covers it. Rows named here that are not in the specification are the
project's own rows in ``signoff/fusarow.toml``. A case marked open is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With one replica section, detector and SAE driver delays dominate, so SPEED raises the
       WL-to-SAE delay by only 1.2 to 1.45 times.
     - high
     - Two identical replica sections. Section two starts through the same number of gates as
       the SAE path, so the fixed delay doubles too.
     - Row ``wl_sae_ratio`` (1.8 to 2.2) of ``signoff/fusarow.toml``, from the ``access``
       bench at every corner, which also prints both delays and both splits.
   * - R2
     - PRE_N fell before the far word line and SAE, so precharge fought open cells and firing
       latches.
     - medium
     - PRE_N falls only when RWLOFF shows RWL low. SAE is the detector AND RD AND RWL.
     - Rows ``precharge_after_wl`` and ``precharge_after_sae`` (both at least 0 ns), from the
       ``access`` bench at every corner, which also prints ``pre_before_wl_ns``.
   * - R3
     - The read mux followed CSEL alone and the output latch was not qualified by SAE, so Q
       followed a write.
     - medium
     - The read mux opens only while RD is high. The output latch's set and reset are gated by
       SAE and ISO.
     - ``access`` bench reads word 31, writes the inverse to word 1, checks Q at the end of the
       write (counted in ``errors``), then reads word 1, at every corner.
   * - R4
     - A CLK edge 0.15 ns after SLEEP could start an access after sleep entry had checked BUSY.
     - high
     - READY falls at once, sleep entry waits at least 1 ns (a delay line) and for the access
       to end. SLEEP has a 1 ns setup time to CLK.
     - Logic bench ``seq_tb`` (row ``logic_bench``) sweeps SLEEP over ±1 ns around a read's and
       a write's CLK edge in 20 ps steps on the RTL and the netlist. Edges from 1.00 to 0.02 ns
       after SLEEP were refused, edges at or before it were taken and completed, and every word
       was intact after the wake-up. Row ``sleep_before_write`` from the ``sleep_write`` bench at
       ss raises SLEEP 0.15 ns before a write's edge and reads every cell after sleep entry.
   * - R5
     - The sleep-current budget named no corner and no device size.
     - medium
     - Off currents stated per device at ff, 1.32 V, 85 °C. The bench measures after VDDP has
       settled.
     - ``sleep`` bench at ff prints ``i_sleep_ua``, ``vddp_settled_v`` and
       ``vddp_drift_mv_per_us``.
   * - R6
     - A ratioed inverter cannot report VDDP at 90 %, so ISO could lift with the latch nodes
       mid-rail.
     - high
     - A Schmitt trigger with a footer disabled while HDR is high gives a coarse PWR_OK, which
       only starts one replica-only cycle. Its DONE releases CLAMP and ISO.
     - ``wake`` bench, including a wake from a collapsed VDDP, at every corner. Rows
       ``detector_rise``, ``detector_rise_cold``, ``detector_rise_margin`` and
       ``detector_hysteresis`` from the ``detector`` bench, a slow VDDP ramp up and down.
   * - R7
     - Reset left outputs unknown, and HDR could stay high at power-up.
     - high
     - RST_N forces every output (HDR low, PRE_N low, CLAMP, RCLAMP and ISO high). ROW, CSEL,
       DIN and SPD clear once WLEN is low. Power-up runs the wake cycle without a clock.
     - Row ``logic_reset``: ``seq_tb`` starts both views from X, holds RST_N low and counts the
       unknown outputs after reset and after the wake-up that follows, and it also releases
       RST_N with SLEEP high. Every macro bench starts from a reset. The transistor power-up
       with HDR set to 1 by ``.ic`` has not been run.
   * - R8
     - VDDP falls by about 1 mV in 1 µs at ss, so a wake bench would never see a VDDP ramp,
       and cell benches fed from {vdda} ran at the wrong supply.
     - medium
     - The wake bench adds a wake from a VDDP discharged during a second sleep. The snm and wm
       benches feed the cells from {vdd}.
     - ``wake`` bench prints ``t_wake_sleep_ns`` and ``t_wake_collapsed_ns``. The snm and wm
       decks' supply names {vdd}.
   * - R9
     - A minimum pull-up cannot be written at sf and cold.
     - high
     - Pull-up 0.15/0.45 µm.
     - ``wm`` bench at sf with the minimum pull-up (kept in ``doc/failures.rst``), then with
       the long pull-up. ``snm`` bench at fs.
   * - R10
     - The march overran the 30-minute run limit.
     - medium
     - The march runs once per speed. The wake bench preloads the array by ``.ic`` and stops
       CLK during sleep. KLU and a 1 ns step limit brought one march run on the schematic to
       about 23 CPU minutes. On the extracted array a run took 49 and 50 CPU minutes in the CI of
       e26a42f, so the march bench has a 100-minute time-out. The sleep bench's step grows to
       10 ns while VDDP decays.
     - CPU time of every bench in the README.
   * - C1
     - SLEEP rising 0.1 ns after a read's CLK edge let ISO and RCLAMP rise before the output
       latch had set, so Q kept the old word.
     - high
     - Sleep entry waits for BUSY clear, RWLOFF high, PRE_N low and DONE low.
     - Row ``sleep_during_read``: the ``wake`` bench raises the first SLEEP 0.1 ns after a
       read's CLK edge and counts the wrong Q bits of that read, at every corner. Icarus smoke
       bench.
   * - C2
     - ISO also masked DONE, which the replica-only wake cycle must see.
     - high
     - DONE and RWLOFF have their own isolation control, released when PWR_OK is high. ISO stays
       high for the output latches until the wake cycle has ended.
     - Row ``wake_cycle``: the ``wake`` bench checks that DONE rose between SLEEP falling and
       READY rising, after both sleeps, at every corner. Icarus smoke bench.
   * - C3
     - READY rose after wake-up while the replica bitline was still discharged.
     - high
     - READY rises only once RWLOFF is high, PRE_N is low and DONE is low again.
     - Rows ``ready_order`` (DONE low, RWLOFF high and PRE_N low as READY rises) and
       ``first_read`` (the reads clocked 1 ns after READY, the least allowed time), from the
       ``wake`` bench at every corner.
   * - C4
     - READY rises asynchronously and gates the CLK capture with no timing rule.
     - medium
     - Pin rules: EN stays low from SLEEP's rise and during reset until READY is high, and the
       first CLK edge comes at least 1 ns after READY. A kit buffer drives the capture enables,
       since at ss the capture flops missed an address whose EN rose 1 ns before CLK.
     - ``wake`` bench raises EN 0.2 ns and CLK 1 ns after READY at every corner. ``seq_tb``
       (row ``logic_bench``) does the same after reset and after every wake-up and checks the
       first access, and its monitor counts any break of the pin rules by the stimulus.
   * - C5
     - The PMOS read mux stopped passing the low side near its threshold, so the slow split was
       hardly larger than the fast one, and only the slow one was reported.
     - medium
     - Transmission-gate read mux, a one-stage sense-enable gate and six replica cells per
       section shorten the fast delay. Both splits are printed.
     - Row ``split_gain`` (at least 1.3), from the ``access`` bench at every corner, which also
       counts an access error below 1.3.

First landing
-------------

The macro as first landed was read as netlists and as waveforms of the ``access`` bench at tt,
and cases were added from a random read and write sequence at two crossings, other methods for
the cell margins and a 60 µs sleep at ff and fs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Runs stopped with 'timestep too small' at node vdd (``power`` and ``march`` at tt, the
       write-mux fault at tt and ss, a random sequence at ss, 1.08 V, 85 °C).
     - high
     - Gear with ``reltol=5e-4`` for every bench, and ``reltol=1e-4`` in the ``access`` bench,
       whose slow read at sf stopped under 5e-4. The march at speed 1 stopped at 85.5 ns under the
       default tolerance. The runs and their CPU time are in ``doc/failures.rst``.
     - The whole ``signoff run`` of both configurations, and the CPU time of every bench in the
       README.
   * - F2
     - Each column fault reran the 5-minute ``access`` bench at five corners.
     - medium
     - Row ``column_function`` from the ``column`` bench at every corner. Both column faults aim
       at it.
     - Fault check of ``signoff run signoff/fusarow.toml``.
   * - F3
     - Matching was checked only in a scratch deck.
     - medium
     - Row ``function_mismatch``: the ``access`` bench with the kit's mismatch on every
       transistor at ss and sf, two samples each.
     - That row.
   * - F4
     - The selected word line stays high about 0.9 ns after DONE, so the selected row's bitlines
       discharge fully on every read.
     - low
     - None yet. The supply row keeps its margin.
     - ``access`` and ``power`` benches.
   * - F5
     - Wake-up at ss missed the 10 ns stretch (11.77 ns).
     - low (stretch)
     - Three recorded attempts (``doc/failures.rst``). The kept design lets the set and end terms
       of the wake cycle reach ACTIVE and READY ahead of their latches, and releases precharge at
       the end of the wake cycle without waiting for RWLOFF, since every array word line is still
       clamped then. The row is still missed at ss.
     - Row ``wake_stretch`` at ss.
   * - F6
     - The array's contents were typed out in every macro bench.
     - low
     - One generated include file, ``benches/array_contents.inc``, that every macro bench reads,
       with ``.param checker`` choosing the checkerboard or all zeros.
     - Every macro bench on the extracted array.
   * - F7
     - The write margin read up to 6.1 mV high on a coarse grid whose top bitline level stopped
       short of the supply.
     - low
     - A cubic through the four bitline levels around each crossing, a parabola at the lowest
       point of the upper branch, 20.3 mV bitline steps and both sweeps ending past the supply.
       Halving both steps moves the mean by 0.25 to 0.27 mV at ss.
     - ``tests/test_margins.py`` (a trip between grid points, a top level short of the supply) and
       row ``wm_4sigma`` at every corner.
   * - F8
     - The sleep bench held one periphery state, and other held data drew 1.541 µA at ff against
       its 1.50 µA.
     - low
     - The ``sleep`` bench sleeps with Q all ones after a read, then after a wake-up that SLEEP
       cuts (H1), then with Q all zeros after a write of ones to another row and column, and
       reports the largest current. A 1 ns time grid holds the accesses, and the step grows to
       10 ns only in sleep.
     - Row ``sleep_current`` at ff, which also prints each current.

Layout plan
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - A cell whose halves are mirror images shorts q to qb, and shared bitline contacts would land
       on the Metal1 supply rail.
     - medium
     - The cell is symmetric under a 180° turn about its centre, with the n-well and VDDA through
       the middle and VSS on both horizontal edges. Each cell has its own bitline contact.
     - LVS of ``signoff/array.toml``. The extracted q and qb of each cell agree within 0.52 %.
   * - L2
     - Storage-node names such as ``xdut.xarray.xr0c0.q`` do not exist in the flat extracted
       array, so every ``.ic`` would void the run.
     - medium
     - The array schematic is written flat, so each storage node is a net of the array
       (``xr0c0_q``) and keeps that name in the extraction. The layout fault aims at LVS.
     - Every macro bench on the extracted array, and the fault ``array_bitline_via_slip``.
   * - L3
     - The CI budget did not close.
     - medium to high
     - Faults aim at the shortest bench, the mismatch row uses two samples at two corners, and
       the budget is rebased on an extracted ``access`` run at ss. Not closed: the CI of 16f7cf5,
       with the model, took 91 minutes of wall time and 540 CPU minutes on eight cores, with the
       two march runs as its tail (the CI of e26a42f, before the model, took 87 minutes and 489
       CPU minutes).
     - Wall and CPU time of the whole CI in the README.
   * - L4
     - A bench cannot keep only the critical row and column.
     - low
     - The whole extracted array is simulated, capacitance only.
     - None needed.

Model, logic and flow
---------------------

The real-number model, the sequencer's logic bench and its flow were read against the plan in the
same way, and these cases were found while they were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - A model whose parameters came from the same whole-macro run that it is compared with would
       agree by construction.
     - high
     - The model takes its stage delays and wake-up steps from a deck of the periphery with only
       the far row and the far bit's two columns of cells and the extracted wire load of every
       array line, and its leakage from each block on its own supply. Only the one fast read it
       is judged against runs on the whole extracted macro.
     - Row ``model_agreement`` from the ``model`` bench at every corner, which prints both
       access times and every parameter. In the CI of 16f7cf5 the two agreed within 0.05 to
       0.94 %.
   * - M2
     - With VDDP held at 0 V, a block that draws crowbar current only with VDDP mid-rail adds
       nothing to the model's sleep current.
     - medium
     - None in the model. The model's sleep current is taken with VDDP collapsed, where the header
       leaks most, and the ``sleep`` bench measures the whole macro with VDDP settled.
     - Row ``sleep_current`` from the ``sleep`` bench at ff beside row ``model_sleep_current``.
   * - M3
     - The kit's Verilog cells have no delays, so the logic bench saw SLEEP and CLK rising
       together start an access after the idle test.
     - medium
     - The logic bench gives each of the five delay gates after SLEEP 0.24 ns, the 1.2 ns that the
       idle test relies on, and every other cell none.
     - Row ``logic_bench``, and row ``sleep_before_write`` on transistors at ss.
   * - M4
     - The inputs had no hold time, and the flow found WE to its capture flop short of hold.
     - medium
     - A hold time of 0.3 ns on EN, WE, A, D and SPEED in the pin rules and in the SDC. The
       timing exceptions of the SDC each name their reason in the logic.
     - Rows ``flow_violations``, ``flow_setup`` and ``flow_hold`` from the ``seq_flow`` bench.

Second and third landings
-------------------------

The macro as landed at 052ff4d was read as netlists, configurations, documents and plots, with
the ``access`` bench run again on the extracted array and random read and write sequences at
three crossings kept apart from the project. The findings below are the ones repaired with the CI
budget. G2, G3, G5 to G7, G10, Q1, Q2 and Q4 follow in the next table. G9 and Q3 come with the
drawn row decoder and are not yet repaired.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The CI of 16f7cf5 took 91 minutes of wall time and 540 CPU minutes on eight cores, so a
       drawn periphery would pass a landing's limit. The march runs started 40 minutes in.
     - high
     - The lock lists its rows longest run first. The macro benches are hand-written decks on
       shared includes that save only what they measure. The ``access``, ``march`` and ``power``
       decks clock their first access at 16, 14 and 14 ns in place of 20 ns (READY rises 5.4 ns
       after reset at ss). The write margin places each cell's trip with one coarse sweep and then
       sweeps a window around it. The model's and the detector's decks run at the configuration's
       tolerance, and the wake bench steps up to 10 ns while the clock is stopped. The ``access``
       deck integrates trapezoidally (the ``march`` deck did too, until its fast run stopped
       after the repair of G10), and the wake deck sets ``xtrtol=3`` in place
       of the ``trtol=1`` that its XSPICE buffers forced (``doc/failures.rst``, CI over its CPU
       budget).
     - Wall and CPU time of the whole ``.ci/run`` and of every bench, in the README: the
       ``.ci/run`` of b8ec0ad took 48 minutes of wall time and 330 CPU minutes on eight cores.
   * - G4
     - The cause of 'timestep too small' at node vdd was unknown, and the ``access`` deck alone
       ran at ``reltol=1e-4``.
     - medium
     - Searched again (``doc/failures.rst``): the stops come as DONE enters the sequencer in a
       read, Newton's method fails at that state for any step, and neither the MIM model, a node
       without capacitance nor the supply's time constant is the cause. The ``array_rw`` deck,
       which has no sequencer, stopped the same way under trapezoidal integration at ss, 0.31 ns
       after SAE began to rise in a read, so each stop seen came as the sense amplifiers fired. The ``access`` deck keeps ``reltol=1e-4``, under which each of its
       runs went through, now with trapezoidal integration, and every other bench runs at the
       configuration's ``reltol=5e-4``. Not closed: the device was not found.
     - The ``access`` rows at every corner and both mismatch rows. The write-mux fault counted 16
       wrong bits in the ``access`` bench at tt and ss on a patched copy, at the deck's settings.
   * - G8
     - ``make sim`` took about 20 CPU minutes, because it also ran the two mismatch samples of
       the bench's mismatch row.
     - low
     - ``make sim`` runs the ``access`` bench at tt without mismatch (``--samples 0``), with the
       deck's trapezoidal integration. Not closed: it took 479 CPU seconds (8.0 minutes) alone on
       the machine, over the 5 minutes, because the deck's eight accesses and reset need about 3100
       time points at ``reltol=1e-4``. At the configuration's tolerance the deck stops with Gear (G4)
       and reads t_fast_ns 4.8 % long with trapezoidal integration.
     - ``make sim`` timed in the README: 564 CPU seconds at 0683e93 with Gear and 479 s at
       b8ec0ad with trapezoidal integration, each alone on the machine.

Power gate, replica load and clock
----------------------------------

The findings below were repaired together: the power gate got its own bench, the second replica
word line its load of kit devices, and READY its refusal of early edges. Q1 to Q4 come from a
second reading of G2, G3 and G9, in which the power gate was run alone at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G2
     - Section two of the replica took its extra delay from an ideal 32 fF capacitor on RWL2,
       which tracks neither the word line's gate load nor any device of the kit.
     - medium
     - RWL2 carries 128 dummy pass-gate gates (16 groups of eight nmos of 0.15/0.18 µm with
       source and drain on VSS). Their gate charge moves with process and temperature as the word
       line's own load does (0.30 fF a gate at ss and 0.37 fF at ff, against 0.34 fF at tt).
     - Rows ``wl_sae_ratio`` and ``split_gain`` from the ``access`` bench at every corner, and the
       ``access`` bench at the four crossings (``doc/crossings.rst``).
   * - G3
     - The header's inrush was seen only inside the wake bench, no row bounded it, and a header
       drawn ten times too wide passed every row.
     - medium
     - The ``powergate`` bench charges VDDP from 0 V through the header, driven by the
       sequencer's gate and the macro's buf_4, into the macro's own VDDP blocks, the extracted
       array and the top level's wire loads (about 2.2 pF with the two plates).
     - Rows ``inrush`` (at most 10 mA) and ``vddp_ramp`` (at most 2.5 ns) at every corner. The
       fault ``powergate_header_width_slip`` now aims at ``inrush`` and is caught at ff.
   * - G5
     - The always-on sequencer draws 1.07 of the 1.73 µA of sleep current at ff in the model's
       breakdown.
     - medium
     - None yet. The capture flops and the access state move behind the header when the sequencer
       is split into an always-on and a gated block. The sleep row keeps 20 % margin meanwhile.
     - Rows ``sleep_current`` and ``model_sleep_current`` at ff.
   * - G6
     - The CLK period of the pin rules (10 ns) came from no sweep.
     - low
     - ``make period`` walks the ``access`` bench's period down in 0.5 ns steps at each corner until
       a figure is missed or an access is not run. The pin rules keep 10 ns, which holds READY high
       at least 1 ns before every edge, since a slow read's cycle at ss ends 7.64 ns after CLK
       rising. Setup and hold sweeps come with the macro's timing views.
     - The ``access`` bench runs at the rule's 10 ns at every corner and counts every access that
       runs (``accesses_run``). The sweep's record is in the datasheet.
   * - G7
     - ``doc/array_layout.png`` shows the whole array, where no cell can be read.
     - low
     - ``doc/bitcell_tile.png`` shows a 2 x 2 tile with the tie column beside it and every drawn
       layer named.
     - The README's and the datasheet's figures.
   * - G10
     - An edge in an access's tail, from DONE rising to DONE falling, was accepted, captured a new
       address and data, and never ran.
     - medium
     - READY also stays low from BUSY rising until DONE falls, and the capture enable is EN AND
       READY in one kept gate, so an early edge is refused, captures nothing and the user sees it.
     - Logic bench ``seq_tb`` (row ``logic_bench``) clocks bursts of reads and writes at both speeds
       from 10 ns down to 1 ns in 0.5 ns steps on the RTL and the netlist, and checks that every
       edge taken with READY high runs and every other is refused. The ``access`` bench's
       ``accesses_run`` at every corner.
   * - Q1
     - With 100 fF on VDDP the wide header passed the inrush row everywhere but ff, by 8 %.
     - medium
     - The bench loads VDDP with the periphery itself, so the load is the macro's.
     - Row ``inrush`` and the header-width fault's catch. The wide header raises the peak about
       2.2 to 2.4 times, so the fault is caught at ff alone.
   * - Q2
     - Ending the word line early does not shorten the cycle, and an early edge is lost.
     - medium
     - G10 refuses the early edge visibly. The cycle's tail is measured by ``make period``.
     - As for G10 and G6.
   * - Q4
     - ``wl_sae_ratio`` was 1.812 at the ff_wcs crossing against 1.870 at ff, though the two differ
       only in the MIM decoupling's corner.
     - low
     - Not reproduced. With the ideal capacitor, ff gave 1.8717 and ff with the capacitors alone
       at wcs 1.8731, and ff_wcs gave 1.8723 at commit a80b494, so no passive path moves the ratio
       today. The 1.812 was printed by the ``access`` deck under Gear at ``reltol=5e-4``, before the
       deck moved to trapezoidal integration at ``1e-4``.
     - ``signoff sim`` of ``access`` in a scratch configuration with the extra corners, with the
       ideal capacitor still in place: ff and ff with wcs capacitors on the working tree before
       commit ebe4715, ff_wcs on commit a80b494. The crossings ran again with the dummy gates.

Sleep during the wake-up
------------------------

The landed sequencer was run in Icarus with the model while SLEEP rose again during a wake-up.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - SLEEP during the wake-up's replica-only cycle isolated its DONE, so the header stayed on
       (241 µA at ff).
     - high
     - A started wake cycle ends (DONE seen, RWL low) before isolation and header act.
     - ``seq_tb``'s wake-up sweeps. Rows ``sleep_current`` and ``sleep_during_wake_cycle``.
