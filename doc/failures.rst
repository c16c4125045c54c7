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

Aging alter on a sum
   ``alter @...[delvto] = d + 0.03`` set -0.02. Fix: compute the value with ``let`` first and alter
   to that vector. The pmos sign was then checked on its own: +0.03 raises the threshold magnitude
   by 30 mV for both types (``tests/test_aging_sign.py``).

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

Planted write-mux fault not caught
   The first planted fault wires the true bitline of column 1 to the complement data line. In the
   whole sign-off run its access benches at ff, sf and fs counted 16 wrong bits, but those at tt
   and ss stopped with 'timestep too small' at node vdd (41.5 and 46.0 ns), so the fault check saw
   errors instead of a failing row. The fault stays in as a listed miss on ``signoff/pending``, and
   a second fault, the read selects decoded from the wrong polarity of CSEL, was added beside it.

``rshunt`` hid the sleep current
   ``rshunt=1e9`` puts 1 nS from every node to ground, and so about 1 nA on every node near VDD. A
   16-cell column at ff, 85 °C, run by hand, drew 76.7 nA with it against 12.0 nA without it, and
   the first ``sleep`` run at ff gave 3.86 µA, of which the array alone drew 1.20 µA in a split-supply
   copy of the bench. Fix: no ``rshunt`` in any bench. Without it the same ``sleep`` bench at ff gave
   1.50 µA over 8 to 10 µs.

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

Sequencer
---------

Capture enable too slow at ss after a collapsed wake
   ``wake`` bench at ss: the first read after the wake from a collapsed VDDP returned the word of
   the access before it (8 wrong bits, retained 0). EN rose about 1 ns before CLK, and the one
   AND gate that drove all sixteen capture muxes was too slow for them, so the address and data
   flops kept their old values while BUSY was set. Fix: a kit buf_4 drives the capture enable, and
   BUSY takes the same buffered enable. The same run then gave 12.77 ns and retained 1.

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
