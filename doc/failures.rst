Design failures
===============

Each failure met while building the macro, with its cause and fix. Figures are from the
schematic unless a note says otherwise, and each names the run that showed it.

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
   Several runs under ``signoff sim`` stopped with 'timestep too small' at node vdd, each about
   0.5 ns after the inputs changed: ``power`` at tt at 15.6 ns (Gear, KLU) and at 115.6 ns
   (trapezoidal, KLU), the planted write-mux fault in ``access`` at tt at 55.5 ns (Gear, KLU,
   ``rshunt=1e9``, three times at the same time point) and ``march`` at tt, speed 0, at 655 ns
   (Gear, KLU, ``rshunt=1e9``). The same decks run by hand, outside signoff, often finished, so
   those hand runs were not used as evidence. The cause was not isolated. A VDD decoupling capacitor and MOS instead of MIM decaps
   did not move the fault's failure point. See the option choice below.

``rshunt`` hid the sleep current
   ``rshunt=1e9`` puts 1 nS from every node to ground, and so about 1 nA on every node near VDD. A
   16-cell column at ff, 85 °C, run by hand, drew 76.7 nA with it against 12.0 nA without it, and
   the first ``sleep`` run at ff gave 3.86 µA, of which the array alone drew 1.20 µA in a split-supply
   copy of the bench. Fix: no ``rshunt`` in any bench.

Macro transient too slow for the run limit
   ``access`` bench at tt took 13.6 CPU minutes for 102 ns with ``reltol=1e-4`` and a 10 ps
   step limit, which would put the march near 100 minutes. Fix: KLU, default ``reltol`` and a
   1 ns step limit, about 2 CPU seconds per simulated nanosecond.

Delay lines in the wake bench
   ``wake`` bench at tt stopped with 'timestep too small' at 0.26 ns when READY was delayed by
   lossless transmission lines. Fix: XSPICE buffers delay a digital copy of READY.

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
