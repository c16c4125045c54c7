Design failures
===============

Each failure met while building the macro, with its cause and fix. Figures are from the
schematic unless a note says otherwise, and each names the run that showed it.

Bitcell
-------

Read SNM missed at ff with a 0.13 µm pass gate
   ``snm`` bench at ff, 1.08 V, two samples: rsnm_m4s_mv was 47.06 and 39.97 mV against the
   40 mV limit with PG 0.15/0.13 µm. PG 0.15/0.16 µm gave 58.03 and 51.13 mV, and PG 0.15/0.18 µm
   gives 64.68 and 57.89 mV, which is the cell that is kept. The longer pass gate also raised the
   write margin at sf (287.56 to 322.69 mV in sample 1), which fits the kit's 0.18 µm nmos having a
   lower threshold than the 0.13 µm one. That reason was not checked on its own.

Minimum pull-up at sf (R9)
   ``wm`` bench at sf, 1.08 V, two samples, with a 0.15/0.13 µm pull-up: wm_m4s_mv was 171.79 and
   173.48 mV with the 0.13 µm pass gate, and 180.26 and 183.02 mV with the 0.18 µm pass gate. The
   row was met, so the miss that the review predicted was not reproduced in this bench. Its sigma
   was 26 to 29 mV against the 33 mV that the review estimated. The 0.15/0.45 µm pull-up is kept
   (322.69 and 323.70 mV) for its margin and its lower leakage.

Closed-loop DC write sweep
   A DC sweep of the bitline through 500 closed cells fell back to gmin or source stepping seven or
   eight times a run. The stepping rewrote cells that had not flipped yet, so flips clustered at
   0.485 V, up to 67 mV early, and a run took about 8.5 CPU minutes. A transient ramp lagged by 35
   to 54 mV at 0.05 to 0.1 V/ns. Fix: each cell's loop is broken at the falling node, and a nested
   DC sweep (43 bitline levels by 16 loop-input points) finds the fold where the stored state
   disappears. On 100 cells it agrees with a 129-level sweep within 2.3 mV on the mean.

Coarse bitline grid in the write margin
   17 levels (80 mV apart) biased the write margin by +6 mV on the mean and 21 mV at worst. Fix: 43
   levels.

Write margin read high on the bitline grid (F7)
   The extraction took the grid point nearest the flip and joined levels 30.5 mV apart by straight
   lines, while the stored node follows a steep sigmoid of the bitline level near the trip. On a
   20-cell deck at ss with a 9 mV by 5 mV reference grid, the old method read the mean 4.6 mV high.
   Fix: a cubic through the four levels around each crossing, a parabola through the lowest point
   of the upper branch and its neighbours, and 20.3 mV bitline steps. ``wm`` at ss then read
   309.58 and 310.15 mV (313.54 and 314.19 mV before), and halving both steps moved the means by
   0.25 to 0.27 mV (``signoff sim`` of the bench and of a scratch copy with both steps halved).

Write-margin grid too costly for CI (G1)
   The nested grid of 16 loop inputs by 63 bitline levels over 1000 cells took 180 to 207 CPU
   seconds a run at tt and ss (``signoff sim`` with the rows' two samples, on a machine at load 5
   to 6), and the sign-off runs it ten times. Fix: one coarse sweep of every bitline in 40 mV
   steps, with the loop input held at 0.8 of the supply, places each cell, and each cell's own
   bitline source then sweeps a window from 81 mV below to 102 mV above that place in 10.2 mV
   steps. The cubic and parabola extraction is unchanged and runs on each cell's window. A run
   took 40 s at tt and 49 s at ss. wm_m4s_mv was 407.37 and 408.21 mV at tt and 309.38 and
   309.98 mV at ss, against 407.44, 408.29, 308.79 and 309.59 mV from the grid with both steps
   halved (``scripts/gen_margin_decks.py --grid --loop-steps 30 --write-steps 126`` in a scratch
   copy), so within 0.61 mV. A window at the old 20.3 mV step read 1.04 mV from that grid at ss,
   so the step was halved. The extraction fails on a window that misses the fold, on a cell that
   keeps its state above the floor and on a placement sweep that stops short of the supply.

Top bitline level short of the supply
   A DC sweep that ends exactly on the supply lost its last point to rounding, so the top level was
   1.0495 V at 1.08 V. Fix: both sweeps end half a step past the supply, and the extraction fails
   when the top level stops below it.

Aging alter on a sum
   ``alter @...[delvto] = d + 0.03`` set -0.02. Fix: compute the value with ``let`` first and alter
   to that vector. The pmos sign was then checked on its own: +0.03 raises the threshold magnitude
   by 30 mV for both types (``tests/test_aging_sign.py``).

Array layout
------------

The drawn array was built on a 2 x 2 scratch array with tie columns, checked with the kit's DRC
deck and LVS through ``signoff run signoff/array.toml --only drc,lvs``, before it was stepped to
16 x 16.

Poly neck between the two gates of an inverter (Gat.a)
   The poly that joins the pull-down gate to the wider pull-up gate overlapped it by 0.025 µm with
   its edge 0.03 µm outside, which left a corner-to-corner width under 0.13 µm (32 hits on the
   2 x 2 array). Fix: a 0.31 µm wide joining block that ends exactly at the pull-up gate's lower
   edge.

Poly neck at the word-line contact (Gat.a)
   The word-line contact pad overlapped the pass-gate poly by only 0.07 µm, which left a diagonal
   neck (16 hits). Fix: the strip rises to 1.00 µm and the pad moved to (0.96, 1.02) µm. The neck
   is now 0.16 µm wide, with 0.188 µm to the pull-up gate (Gat.b).

No Metal2 end cap on the strap vias (M2.c1)
   The Via1s of the tie-column straps at the array's top and bottom edges had no Metal2 end cap
   (4 hits). Fix: the straps run 0.15 µm past each row edge.

Extracted bitlines three times the estimate
   The schematic carried 5 fF of wire on each bitline and 8 fF on each word line. The extracted
   array has 16.3 fF on a bitline (15.0 fF beside a tie column) and 20.4 fF on a word line, and
   about a third of a bitline's wire is coupling to the neighbouring column's line. The replica
   bitline and the replica word line kept the old estimates, so the replica would have fired
   sense enable early and RWL would have fallen ahead of the array's word lines, against the order
   that RWLOFF stands for. Fix: the replica bitline carries 19 fF (the extracted wire and the
   column block's junctions) and RWL 28 fF (the extracted word-line wire and the gates of the pass
   gates that a row has beyond the replica's six).

Array bench and rule measurement
--------------------------------

Array bench stepped at 10 ps
   The first ``array_rw`` deck used ``tran 10p``, which caps the step at 10 ps, and ran past 15
   CPU minutes at tt before it was stopped. Fix: ``tran 50p ... 0 1n``, as in the macro benches.
   A run at tt then took 1100 CPU seconds with 0 errors.

Array bench over the run time-out in CI
   In a ``.ci/run`` of commit 09cc853 on eight cores, with both configurations running at once,
   three of the five ``array_rw`` runs (tt among them) had not ended after signoff's default
   30 minutes of wall time, so the row array_function had no figure and the array configuration
   failed. The same runs took 17 to 23 CPU minutes each alone. Fix: the bench has an 80-minute
   time-out. A shorter sequence was tried first: each other row's column-15 cell written once
   (neighbouring rows stored inverse), 38 accesses instead of 68. With ``reltol=5e-4`` it stopped
   with 'timestep too small' at node vdd at ss (52.0 ns, and 133.0 ns with ``rshunt=1e12``), both
   while sense enable rose in a read, and with ``reltol=1e-4`` and ``rshunt=1e12`` it ran at ss with 0 errors in 883
   CPU seconds (runs by hand of ``signoff sim`` decks). It was dropped, because it writes each
   other cell of the column one way only and saves about a quarter of the CPU time. The kept
   sequence writes every cell of the column both ways. In the ``.ci/run`` of commit e26a42f its
   runs took 20 to 28 minutes of wall time each, three at a time, with 0 errors at every corner.
   The hand-written deck of commit 8b865a1 left the time-out out of ``signoff/array.toml``, so the
   bench runs under the default 30 minutes again; in the ``.ci/run`` of commit b8ec0ad its runs
   took 14 to 18 minutes of wall time each, two at a time.

Replica in the array bench made its row a schematic row
   The first ``array_rw`` timed sense enable from the project's replica. The replica is built from
   halfcells, which have no layout, so signoff judged the row on the schematic even with the
   extracted array, and counted it as a miss. Fix: sense enable from a PWL source through a kit
   buffer, 0.8 ns after WLEN. With the replica, that deck had given 0 errors on the schematic at
   every corner and on the extracted array at tt, ss and ff.

Two wide lines hid each other in the spacing measurement
   Two wide Metal1 lines 0.20 µm apart gave no violation, because each line was its own wide
   part and the two-layer check took that as shielding. Fix: a space check of the wide parts
   alone as well, with the test ``test_two_wide_lines_count_once``. The kit's deck builds its
   M1.e and Mn.e checks the same way, and whether it has the same gap was not checked.

Rule bench refused by signoff
   In the ``.ci/run`` of commit 207e44e signoff refused the ``rules`` command bench, first for
   naming no cell and then because it never read the netlist that it judges, so the rows
   lub_tie_distance and wide_metal_spacing gave no figure. Fix: ``tools/rules.py`` checks the
   layout's port labels against that netlist and fails on any difference, with tests.
   ``signoff sim signoff/array.toml rules`` then gave 8.017 µm and 0 violations.

Column path
-----------

Read split capped by a PMOS read mux
   ``access`` bench at tt: the split at the sense amplifier input was 470 mV at the fast speed and
   554 mV at the slow speed, although the slow WL-to-SAE delay was twice the fast one. The PMOS
   mux stops following the low bitline near its threshold, so SAT and SAB never split by more than
   about 0.6 V. Fix: transmission-gate read mux. The same run then gave 435 mV and 944 mV.

Weak first sense latch
   ``column`` bench at ss: with a 0.6/0.3 µm PMOS pair, 0.5 µm isolation devices and a 2 µm
   footer, every read failed with a 76 mV split. Both latch nodes dipped to about 0.5 V,
   regeneration took about 0.3 ns and SAE fell before the output latch set. Fix: a 1.2/0.15 µm
   PMOS pair, 1.0 µm isolation devices and a 3 µm footer.

Oversized output latch
   ``column`` bench at ss: widening the latch's QBI side to 0.8 µm and the Q driver to
   1.6/1.0 µm made the set fail, because QI could not flip the latch within the SAE-qualified set
   pulse. Fix: the earlier sizes (Q driver 1.12/0.74 µm).

Sense amplifier offset
   A 100-instance mismatch run at ss with the first latch pair (NMOS 2/0.2 µm, PMOS 1/0.13 µm)
   gave |mean| + 4 sigma = 45 mV against the 40 mV target. Fix: NMOS pair 3.0/0.2 µm and PMOS pair
   1.2/0.15 µm, which gave 33 mV. That run drove SAT and SAB from ideal sources in a scratch deck,
   and it is not a project bench.

Replica timing
--------------

SPEED raised the WL-to-SAE delay by only 1.66 times
   Replica block deck run by hand at tt and ss: section two was started by a NAND2 and inverter
   only, while the fast path also passed the speed select and the SAE gate. Fix: section two
   starts through as many gates as the SAE path, which gave 1.90 at tt and 1.91 at ss.

Fast WL-to-SAE delay too long for a useful slow split
   The same deck gave 0.34 ns at tt with three discharging cells and a three-stage select and SAE
   path. Fix: six discharging cells per section and a one-stage compound SAE gate fed by static
   speed arms. That gave 0.24 ns fast at tt, but a ratio of 2.24 until the load on the second
   replica word line was trimmed from 40 fF to 20 fF (2.07 at tt, 2.06 at ss).

SPEED ratio below 1.8 on the extracted array
   In the ``.ci/run`` of commit 207e44e the ``access`` bench gave a WL-to-SAE ratio of 1.79 at fs
   and 1.80 at ff (row ``wl_sae_ratio``, 1.8 to 2.2). The replica word line had grown from 8 to
   28 fF to follow the extracted word lines, which lengthens the fast delay, while section two
   starts from its own driver and kept its delay. Fix: the load on the second replica word line
   from 20 to 32 fF. ``signoff sim`` of ``access`` at fs then gave 1.87, and at sf 2.05, with every access row met at both corners.
   The ``.ci/run`` of commit e26a42f gave 1.87 to 2.05 over the five corners.

Replica load did not follow the word line (G2)
   The second replica word line took its extra delay from an ideal 32 fF capacitor. Its charge
   stays the same at every corner, while a word line's gate charge does not. Fix: dummy pass-gate
   gates. A scratch deck of the gates alone gave 0.335 fF a gate at tt (0.303 at ss, 0.366 at
   ff), so 96 gates match the capacitor at tt. The ``access`` bench runs of ``make period`` with
   136 gates gave a ratio of 2.011 at tt and 1.937 to 2.112 over the corners, so the count was
   lowered to 128, about 0.012 less in the ratio, to centre it on 2.0.

Simulation
----------

Timestep too small in the macro benches
   Several runs stopped with 'timestep too small' at node vdd, each a fraction of a nanosecond
   after an input changed: ``power`` at tt (15.6 ns with Gear, 115.6 ns with trapezoidal
   integration), ``march`` at tt, speed 0 (655 ns), and the planted write-mux fault in ``access``
   at tt (41.50 ns) and ss (46.0 ns). The run of the fault at tt repeats to the picosecond, both
   through ``signoff sim`` and as its deck run directly by ngspice with the kit's OSDI models and
   one thread.

   That deck was used to narrow the cause. With ``itl4=100`` it stops at the same time point, so
   Newton's method does not converge there at any step size, and replacing the 55 mΩ series
   resistance of every MIM decap by 0.5 Ω did not move the point either. The state at the last
   good point is an ordinary read: the word line is high, SAE is rising and DONE is rising. KLU and
   Sparse stop alike. The deck ran past that point with any of trapezoidal integration,
   ``maxord=1``, ``gmin=1e-10``, ``reltol=5e-4``, ``vntol=1e-5 abstol=1e-11``, ``trtol=3
   chgtol=1e-16`` or ``cshunt=1e-17``. None of these is a fix. With ``cshunt=1e-17`` the fault's
   access benches at tt and ss finished and counted errors, but the clean macro's ``access`` bench
   at tt then stopped at 70.36 ns, and ``gmin=1e-10`` would add about 0.1 nA to every junction in
   the sleep bench. A 1 pF capacitor from the bench's vdd node to ground let the fault's deck at
   tt finish with 16 wrong bits, but its deck at ss then stopped at 56.04 ns instead of 46.0 ns,
   so it moves the stop and does not remove it. It is not used, also because the benches feed
   each supply pin through 1 Ω alone. The device that fails to converge has not been found.

   The benches therefore keep Gear integration and KLU, with which every bench of the clean macro
   finished at every corner in the whole sign-off run. A run that stops this way is a failed run,
   never a pass.

Solver tolerance on the extracted array (F1)
   Each setting was tried on ``signoff sim`` runs of the macro benches with the extracted array.
   With the default ``reltol`` (1e-3) the ``access`` bench ran through at all five corners, but
   the ``march`` at speed 1 stopped with 'timestep too small' at node vdd at 85.5 ns, and the
   ``array_rw`` bench stopped at fs at 70.0 ns. With ``reltol=5e-4`` the ``access`` bench at sf
   stopped the same way at 92.4 ns, just after SAE rose in the slow read, while tt, ss, ff, fs,
   both mismatch samples at sf and the ``wake`` bench at ss ran through. With ``reltol=1e-4`` the
   ``access`` bench at sf ran through. Three runs of ``access`` at tt side by side took 578, 636
   and 935 CPU seconds for 1e-3, 5e-4 and 1e-4, and moved the access time by under 0.4 % and the
   slow split from 541 to 526 and 511 mV. Fix: ``reltol=5e-4`` in both configurations and
   ``reltol=1e-4`` in the ``access`` deck. The truncated ``march`` deck at speed 1 stopped at the
   same 85.5 ns under the default tolerance, and its stop with 5e-4 or 1e-4 was not tried on its
   own. The planted write-mux fault now aims at the ``column`` bench, which ran through at all
   five corners and counted 1 or 2 wrong bits.

Planted write-mux fault not caught
   The first planted fault wires the true bitline of column 1 to the complement data line. In the
   whole sign-off run its access benches at ff, sf and fs counted 16 wrong bits, but those at tt
   and ss stopped with 'timestep too small' at node vdd (41.5 and 46.0 ns), so the fault check saw
   errors instead of a failing row. The fault stays in as a listed miss on ``signoff/pending``, and
   a second fault, the read selects decoded from the wrong polarity of CSEL, was added beside it. Both column faults now aim at the row ``column_function``, whose ``column`` bench counted 1 or 2
   wrong bits under the write-mux fault and 5 under the read-select fault at every corner, with no
   stop (``signoff sim`` on patched copies).

``rshunt`` hid the sleep current
   ``rshunt=1e9`` puts 1 nS from every node to ground, and so about 1 nA on every node near VDD. A
   16-cell column at ff, 85 °C, run by hand, drew 76.7 nA with it against 12.0 nA without it, and
   the first ``sleep`` run at ff gave 3.86 µA, of which the array alone drew 1.20 µA in a split-supply
   copy of the bench. Fix: no ``rshunt`` in any bench. Without it the same ``sleep`` bench at ff gave
   1.50 µA over 8 to 10 µs.

Stop at node vdd searched again (G4)
   The hand-written ``access`` deck at the configuration's ``reltol=5e-4`` stopped with
   'timestep too small, trouble with node "vdd"' in 6 of 20 runs (``signoff sim``): at tt with
   its first CLK edge at 20, 16 and 15 ns (41.6056, 37.6056 and 36.6056 ns, so always 1.6056 ns
   after the third slot's edge), at ss with it at 14 ns (36.6376 ns), and at sf and in its first
   mismatch sample with it at 16 ns (47.9949 and 47.9659 ns, in the fourth slot). Each stop came
   in a fast read as DONE rose into the sequencer. The decks that signoff wrote were then run
   directly by ngspice in a scratch folder, one variant a run, and each stop repeated to the
   picosecond.

   At the last good point of the run at tt, SAE was at 0.59 V and rising and DONE at 1.08 V. The
   node that moved most in the last step was the inner node of the kit and2_1 that isolates DONE
   (1.19 to 0.33 V in 40 ps), and the run at sf showed the same (1.11 to 0.42 V). The supply node
   was quiet: 0.3 to 0.56 mA from VDD and v(vdd) within 0.6 mV of its level over the last
   nanosecond, so the node's own time constant (1 Ω and about 0.35 pF) and a current step on it
   are not the cause. Inner stack nodes of kit cells in the sequencer sat beyond the rails (up to
   1.47 V in a nor4_1 and down to -0.22 V in a nand2b_1), lifted by coupling while floating. The
   step fell from about 40 ps to 1.25e-21 s by repeated cuts, so Newton's method failed at that
   state for any step, as the earlier run with ``itl4=100`` found.

   These left the stop exactly where it was: the VDD decoupling MIM replaced by an ideal
   capacitor of its plate value, ``abstol=1e-11``, ``vntol=1e-5``, ``gmin=1e-11``, ``cshunt`` of
   1e-20 and 1e-21 F, and at sf ``cshunt=1e-18`` and the kit's mismatch. The small ``cshunt``
   values would have made the matrix regular at the smallest steps if a node without capacitance
   were the cause, so no such node is behind it. These let a deck run past its stop: at tt
   ``cshunt=1e-18``, the bench's VDD feed at 1 mΩ in place of 1 Ω, the VDD net of each block
   joined to the pin through its own 1 mΩ, and a VDD decoupling plate four times as large; at sf
   5.5 fF in place of 5 fF on DONE. The and2_2 in place of the and2_1 moved the stop at sf to the
   read before. Each of these changed the step sequence well before the stop. The device whose
   equations fail has not been found, and a search by replacing one block at a time gives no
   answer while every change of that size moves the stop.

   Under ``reltol=1e-4`` the same deck ran through in each of its 9 runs (five corners and both
   mismatch samples at ss and sf, 388 to 470 CPU seconds a run on the loaded machine, against
   227 to 457 s at 5e-4), as the deck with that tolerance had in every run of earlier sign-offs.
   The ``access`` deck therefore keeps its own ``reltol=1e-4``. Every other bench runs at the
   configuration's tolerance: the ``detector`` deck and the model's decks lost their own
   ``reltol=1e-4`` lines, and each ran through at every corner tried. A run that stops this way
   is still a failed run.

   The planted write-mux fault (``colio_write_mux_slip``) was tried again in the ``access``
   bench on a patched copy, at ``reltol=5e-4`` with the first edge at 14 ns: at tt and ss it ran
   through and counted 16 wrong bits at each (``signoff sim``, 305 and 310 CPU seconds). The fault
   stays aimed at the ``column`` bench, the shortest one that catches it.

   The ``array_rw`` deck of the array configuration, which has no sequencer, was run with
   trapezoidal integration in a scratch folder: at tt it ran through, and at ss it stopped the
   same way, 'trouble with node "vdd"' at 250.014 ns, 0.31 ns after the source of SAE began to
   rise in the read of row 11. So the kit gates of the sequencer are not needed for the stop, and
   the moment that every stop shares is the firing of the sense amplifiers in a read, as in the
   shorter ``array_rw`` sequence that stopped while sense enable rose (Array bench over the run
   time-out in CI).

   Trapezoidal integration in the ``access`` deck at ``reltol=1e-4`` ran each of its nine runs
   through and gave every figure within 1.2 % of Gear's (the largest move was split_slow_mv of the
   second mismatch sample at ss, 383.8 to 379.1 mV), in 393 to 453 CPU seconds a run against 526
   s for Gear at tt, each deck run directly by ngspice on a machine with up to seven other runs. The
   ``access`` deck now runs that way. At ``reltol=5e-4`` trapezoidal integration ran through at
   tt in 262 s, but t_fast_ns read 1.856 against 1.771 ns, so it was not used. The write-mux
   fault in the ``access`` bench at these settings ran through and counted 16 wrong bits at tt
   and at ss (``signoff sim`` on a patched copy, 442 and 457 CPU seconds).

Trapezoidal march stopped after READY began to refuse early edges
   The ``.ci/run`` of commit 48ea757: both ``march`` runs stopped with 'timestep too small,
   trouble with node "vdd"', the fast one at 515.7 ns (1.7 ns after the edge of a read, as DONE
   rises) and the slow one at 318.6 ns (in a write, about when DONE falls and READY rises), so row
   ``function_typical`` had no figure and the macro's sign-off failed. The deck had run through
   with trapezoidal integration at ``reltol=5e-4`` in the CI of commit b8ec0ad. Since then DONE's
   isolation gate also feeds READY's terms, and READY, the accept gate and the capture enable's
   buf_4 switch in every access. Four copies of the deck were run at tt through ``signoff sim`` on
   the same circuits: trapezoidal at 5e-4 with a 0.5 ns step limit stopped the fast march at
   77.8 ns, trapezoidal with ``rshunt=1e12`` at 395.7 ns, and trapezoidal at ``reltol=2e-4`` at
   525.6 ns, each in the fast march, while each slow march that finished did so with 0 errors.
   With the configuration's Gear method at ``reltol=5e-4`` both runs ran through with 0 wrong
   bits over 36 reads each, in 4107 and 4226 CPU seconds. Fix: the march deck drops its
   trapezoidal option. The whole ``.ci/run`` was not repeated on that change.

CI over its CPU budget (G1)
   The ``.ci/run`` of commit 0683e93, with every macro bench on the shared includes and the write
   margin from windows, took 3246 s of wall time and 385.8 CPU minutes on eight cores (user 384.4,
   system 1.4), over the 350 CPU minutes of the budget. The macro's runs took 96 CPU minutes in the
   nine ``access`` runs, 89 in the two ``march`` runs, 69 in the five ``wake`` runs and 34 in the
   five ``model`` runs, by ngspice's ``rusage``, and the five ``array_rw`` runs about 80 minutes of
   wall time. ``access`` at tt took 670 CPU seconds there and 564 s alone (``make sim`` on the
   quiet machine after it). Counting time points showed where a run spends: in the ``access`` deck
   at tt each access took about 350 of its 3268 accepted points in the 6 ns around its CLK edge and
   60 around its input change, and the idle time between accesses about 5, so cutting idle time
   would not help. Fix: trapezoidal integration in the ``access`` deck at its ``reltol=1e-4``
   (figures within 1.2 %, three quarters of the CPU time) and in the ``march`` at the
   configuration's tolerance (no wrong bit at either speed, 1628 and 1757 CPU seconds beside other
   runs, against 2557 and 2779 s in that CI), and ``xtrtol=3`` in the ``wake`` deck, whose XSPICE
   buffers had forced ``trtol=1`` on it (every run through, 500 to 557 CPU seconds, t_wake_ns 0.4
   to 0.8 % longer, 10.662 against 10.576 ns at ss). A trial with ``xtrtol=7``, the other benches'
   ``trtol``, had stopped with 'timestep too small' at ff. Trapezoidal integration was not taken
   for the ``array_rw`` bench, whose run at ss then stopped (see above), nor for the wake bench,
   whose figures are times at the configuration's tolerance, where trapezoidal integration read
   the access 4.8 % long. The ``.ci/run`` of commit b8ec0ad then took 2869 s of wall time and 330
   CPU minutes, with every row that passed before still passing.

Macro transient too slow for the run limit
   ``access`` bench at tt took 13.6 CPU minutes for 102 ns with ``reltol=1e-4`` and a 10 ps
   step limit, which would put the march near 100 minutes. Fix: KLU, default ``reltol`` and a
   1 ns step limit, about 2 CPU seconds per simulated nanosecond.

March over the run time-out in CI
   A whole sign-off run on eight cores took 26 and 28.5 minutes of wall time for the
   two ``march`` runs at tt, beside seven other runs, against about 23 CPU minutes for one run
   alone. CI then failed the spec check on a machine that took 9 % longer for the fault check.
   The part of that log which was kept shows the same wake_stretch and rsnm_6sigma figures as the
   run on eight cores, but not the item that failed, so a time-out of a march run is the likely
   cause, not a proven one.
   Fix: the ``march`` bench has a 45-minute time-out, and the ``sleep`` bench lets its step grow to
   10 ns while VDDP decays with the clock stopped. That took the ``sleep`` run at ff from 930 to
   212 CPU seconds, with the same 1.50 µA (``signoff sim`` at ff). The order of the benches in the
   configuration does not decide when a run starts. ``signoff run`` queues the runs in the order
   of the rows, so the two march runs started 7 and 11 minutes into the spec check. In the
   ``.ci/run`` on eight cores after the fix, the two march runs took 25.6 and 26.8 minutes of wall
   time, and the whole run ended in SIGNOFF OPEN after 42 minutes.

Delay lines in the wake bench
   ``wake`` bench at tt stopped with 'timestep too small' at 0.26 ns when READY was delayed by
   lossless transmission lines. Fix: XSPICE buffers delay a digital copy of READY.

Default delay of the READY bridge
   A hand run of the ``wake`` deck at ss, with more nodes saved, showed the first CLK edge 2.37 ns
   after READY, and EN 1.37 ns after it, where the bench names 1 ns and 0.2 ns. The analog-to-digital
   bridge that senses READY has a default delay of 1 ns, which added to every copy. So the rows
   first_read and wake had been judged with the first edge about 1 ns later than the least allowed
   time. Fix: the bridge's delay is set to 1 ps. ``signoff sim`` of ``wake`` at ss then gave
   11.77 ns (12.78 ns before) and met first_read, sleep_during_read, wake_cycle and ready_order.

Measures that read unsaved vectors
   The first ``access`` run saved only the pins, so ``half`` (from the bench supply) and every
   measure built on it failed, and the run was void. A ``.save`` of ``i(vvdd)`` also saved
   nothing, so the first supply current read 0. Fix: save ``v(vbench)`` and ``vvdd#branch``.

A Q bit that never moved voided the run
   A ``meas ... when`` on a Q bit that does not cross finds nothing, which voids the whole run
   instead of counting an error. Fix: the crossing time is taken from the saved vector and is
   about 1 s when the bit never moves, so the access time fails and the read is counted wrong.

VDDP detector
-------------

Detector bench stopped on a 2 µs ramp
   ``detector`` at fs stopped with 'timestep too small' at node vdd at 3.78 µs, as the trigger
   snapped on the falling ramp. Fix: ``reltol=1e-4`` in that deck and a 4 µs ramp.

Detector trips moved by the ramp
   With a 2 µs ramp, doubling the ramp time moved the falling trip at ss by 5.1 mV. Fix: a 4 µs
   ramp, which an 8 µs ramp moves by at most 3.4 mV.

Sequencer
---------

Capture enable too slow at ss after a collapsed wake
   ``wake`` bench at ss: the first read after the wake from a collapsed VDDP returned the word of
   the access before it (8 wrong bits, retained 0). EN rose about 1 ns before CLK, and the one
   AND gate that drove all sixteen capture muxes was too slow for them, so the address and data
   flops kept their old values while BUSY was set. Fix: a kit buf_4 drives the capture enable, and
   BUSY takes the same buffered enable. The same run then gave 12.77 ns and retained 1.

READY's new terms missed setup at the slow corner
   ``seq_flow`` with READY extended by NOT BUSY AND NOT DONE: synthesis folded READY's terms into
   a four-input gate on EN's path to the capture enable, and setup failed by 0.135 ns at the slow
   Liberty corner. A kept two-input AND of EN and READY moved the miss to SLEEP's path (0.088 ns).
   Fix: the terms other than SLEEP form ``idle``, and one kept and3 of EN, NOT SLEEP and ``idle``
   drives the capture buffer, so EN and SLEEP each pass one gate. The flow then gave setup slack
   0.071 ns and hold slack 0.082 ns, with no violation.

Logic bench timed the first access from the wrong READY rise
   ``seq_tb`` after READY began to fall in each access: 206 failures on each view, each a first
   access after wake 'clocked -3.4 ns after READY'. The bench took the latest READY rise, which is
   now the one at the end of that same access. Fix: the bench keeps the READY rise from before the
   edge. The smoke bench's check of CLAMP, ISO and RCLAMP at the instant READY rose raced with
   READY in zero-delay simulation, and now waits 0.01 ns.

Wake-up stretch at ss (F5)
   The wake-up from a collapsed VDDP missed the 10 ns stretch at ss, 11.77 ns on the schematic.
   Three attempts were made, each a ``wake`` run at ss through ``signoff sim`` on a copy of the
   project.

   Attempt 1 let the set term of the wake cycle reach ACTIVE beside its latch, ended ACTIVE as
   soon as DONE was seen, and let the latch's set term raise READY. On the schematic with the
   default tolerance it gave 10.53 ns. On the extracted array with ``reltol=5e-4`` and the
   replica word line at 28 fF it gave 11.23 ns, where a hand run of the deck gave this timeline
   after SLEEP fell: HDR 0.28 ns, VDDP at 90 % 1.39 ns, PWR_OK 1.53 ns, RWLEN 2.51 ns, DONE 3.49
   ns, RWLEN low 4.30 ns, RWL low 4.74 ns, PRE_N low 5.67 ns, DONE low 6.46 ns, READY 7.04 ns,
   CLK 8.40 ns, SAE 10.59 ns and Q 11.23 ns.

   Attempt 2 added a release of precharge at the end of the wake cycle without waiting for RWLOFF,
   because every array word line is still clamped then and precharge meets only the replica
   cells. On the extracted array it gave 10.58 ns at ss, with every wake row met at ss, ff, sf and
   fs (5.33, 8.43 and 8.80 ns at ff, sf and fs). The run at tt did not finish within 30 minutes on
   the loaded machine. This design is kept.

   Attempt 3 added twice the width to the RWLOFF detector at the same ratio and stronger gates for
   ACTIVE, RWLEN and the precharge release. Its run at ss did not finish within 30 minutes on the
   loaded machine, so it gave no figure and is not kept.

   The row stays missed at ss. The first CLK edge of the bench comes about 1.37 ns after READY at
   the pins, because its source is delayed 1 ns after READY and then passes the bench's RC and
   kit buffer, and the read itself takes about 2.8 ns at ss.

Kit Verilog models rejected by Icarus
   'ifnone with an edge-sensitive path'. Fix: the build writes a copy of the models without the
   specify blocks, with the ``delayed_*`` copies tied to the inputs.

Flops stayed unknown after reset in the RTL bench
   The reset edge at time 0 came before the always blocks were waiting. Fix: the bench starts
   RST_N at X and drives it low at 1 ns, which also makes it a reset from X.

Order checks failed at zero delay
   PRE_N, WLEN and DONE change in one time step. Fix: the checks compare event sequence numbers.

Ports reordered by the synthesis front end
   The netlist's module header listed the ports in another order. Fix: the SPICE view writer takes
   the required order and checks it.

Operating point of the sequencer alone
   A stand-alone run of the SPICE view found no operating point and fell back to a transient that
   left nodes mid-rail. Fix for that deck: ramp VDD from 0 V with ``uic``. The macro benches hold
   RST_N low during the operating point instead.

Sleep sweep failed at zero delay
   ``seq_tb`` on the RTL, SLEEP and CLK rising together: the idle test was made before BUSY was
   set, so CLAMP and ISO rose and the access then started with the word lines clamped (13 failed
   checks). The kit's Verilog cells have no delays, while the sequencer relies on the five delay
   gates after SLEEP giving more than 1.2 ns. Fix: the bench's copy of the cell models gives each
   delay gate 0.24 ns and every other cell none. Every case of the sweep then passes on both
   views.

Hand-placed cells changed by the flow
   ``seq_flow``: the stock flow upsized ``u_iso_done`` from and2_1 to and2_2 and removed the
   ``u_accept`` buffer as an ordinary buffer. Fix: the flow script marks every ``(* keep *)``
   instance dont_touch after synthesis and checks that the routed netlist still holds each one as
   the same kit cell.

Hold missed on the sampled inputs in the flow
   ``seq_flow`` with the inputs allowed to change at the CLK edge: WE to its capture flop missed
   hold by 0.037 ns at the slow corner and 0.018 ns at the fast corner, and the flow's hold repair
   left it, since the same endpoint had only 0.02 ns of setup slack. The pin rules had no hold
   time. Fix: a hold time of 0.3 ns on EN, WE, A, D and SPEED (every bench holds them for at least
   5 ns), given to the flow as the minimum input delay. Setup slack 0.023 ns and hold slack
   0.093 ns followed, by hand and in the CI of 16f7cf5. The SLEEP and WLEN exceptions of the SDC were written after negative slack
   showed on those paths, and each carries its reason from the logic.

SLEEP during the wake-up's replica-only cycle (H1)
   ``seq_tb`` on the RTL and the netlist with the model, SLEEP raised again at every 50 ps of a
   wake-up: from 2.45 to 3.60 ns after SLEEP fell, between PWR_OK and the cycle's DONE, HDR never
   rose, and RCLAMP rose with RWLEN high (127 failed checks on the RTL, 128 on the netlist).
   SLEEP raised the isolation input at once, so DONE was forced low at its isolation gate, the
   wake-cycle latch was never cleared, precharge stayed off, and sleep entry never came. In the
   ``sleep`` bench at ff (``signoff sim``, extracted array) SLEEP raised 1.37 ns after it fell,
   0.48 ns after PWR_OK, left the header on with VDDP at 1.30 V, and the macro drew 241.14 µA
   through that sleep. Fix: SLEEP raises the isolation only while neither WAKE_BUSY nor WAKE_DONE
   is set, so a started cycle runs to its DONE, and sleep entry, which waits for DONE low, RWLOFF
   high and PRE_N low, resets WAKE_DONE before the isolation, RCLAMP and HDR rise. The same sleep
   then drew 1.527 µA with VDDP settled at 0.178 V, and every ``seq_tb`` check passed on both
   views.

Cut wake-up outside its window in the sleep bench
   ``sleep`` bench at ff (``signoff sim``, extracted array), first version: SLEEP rose again
   0.75 ns after it fell and reached the pins 0.86 to 0.89 ns after the fall, before PWR_OK at 0.90
   to 0.94 ns, because VDDP had decayed to 0.178 V over 20 µs of sleep. DONE's first rise after the
   fall was a pulse during the VDDP ramp, at 0.53 to 0.55 ns. ``sleep_in_wake_cycle`` read 0 on the
   landed sequencer and on the mended one, so
   the case tested nothing. Fix: SLEEP rises again 1.25 ns after the fall (1.37 to 1.39 ns at the
   pins), and the cycle's DONE is its first rise after PWR_OK (1.78 to 1.79 ns).

Model
-----

DONE pulses while VDDP ramps
   ``model`` bench at tt: the replica-only cycle came out at -0.35 ns, because DONE pulsed high
   while VDDP charged, before PWR_OK. A negative delay then stopped the Icarus run at its time-out.
   Fix: the deck takes DONE's first rise after PWR_OK once DONE has been low, and the model stops
   on any negative step.

Sense amplifier latch left mid-rail in the leakage deck
   ``model`` bench at tt: the sense amplifier drew 16.1 µA at -40 °C, because the operating point
   left its output latch mid-rail with the Q driver conducting. Fix: ``.ic`` sets the latch.

No operating point with VDDP held at 0 V
   ``model`` bench at ss and -40 °C: an ``.ic`` of 0 V on VDDP, with the header on during reset,
   found no operating point. Fix: the deck resets with SLEEP high, so the header turns off, and a
   bench switch discharges VDDP before SLEEP falls, as in the ``wake`` bench.

Accesses 6 ns apart at ss
   ``model`` bench at ss with the path deck's accesses 6 ns apart: the second read was clocked
   while the first was still running and read 8 wrong bits. That spacing broke the 10 ns CLK
   period of the pin rules. Fix: the model decks clock at 10 ns.

Leakage below the solver's tolerance
   ``model_sleep`` bench under the header-driver fault: the column block's current at -40 °C came
   out at -0.02 pA, and the log-scale temperature fit refused it. Fix: a block current under the
   1 pA absolute tolerance is taken as 1 pA, and the bench says so in its log.

Header width not seen by the model
   ``model_sleep`` bench at ff with the header drawn 200 µm wide: the model's sleep current rose
   from 1.73 to 1.86 µA, under the 2 µA limit, so row ``model_sleep_current`` does not catch that
   slip. In that deck the powergate's current grew by 0.7 nA per µm of added header width (0.082
   to 0.208 µA), where the plan had taken 4.3 nA per µm from one operating point. The fault stays
   in as a listed miss, and a second model fault (the header's driver on VDDP) is caught.
