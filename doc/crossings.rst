Crossings
=========

The corners of the specification pair slow transistors with cold and low supply, and fast
transistors with hot and high supply. A block can still fail where the ranges cross, for example
slow transistors that are hot, fast transistors at the low supply, or passives at the other end of
their spread from the transistors. Before the corners count as closed, each block's shortest bench
is run once at four such crossings, outside CI, and this page records what those runs printed.

Crossing corners
----------------

The crossings are defined in a scratch configuration, ``build/crossings/crossings.toml``, which
is not committed. It includes ``signoff/fusarow.limits.toml``, copies the ``[spice]``,
``[[cell]]`` and ``[[bench]]`` entries of ``signoff/fusarow.toml`` and adds these corners. VDDA
equals VDD at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Passives (res, cap, hbt)
   * - ss_hot
     - ss
     - 1.08 V
     - 85 °C
     - wcs
   * - ff_lowv_hot
     - ff
     - 1.08 V
     - 85 °C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 °C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 °C
     - wcs

Each bench ran once at each crossing, apart from the wm runs listed under What was not run, with
one ngspice thread a run and at most three runs at a time. You can repeat a run with, for example::

   signoff sim build/crossings/crossings.toml column --corner ss_hot,ff_lowv_hot,ss_bcs,ff_wcs -j 1 --out build/crossings/column

The access bench ran with ``--samples 0``, one run per crossing. The snm and wm benches ran their
two mismatch samples at 1.08 V, as their rows ask. The column, detector and snm runs used the solver
options ``method=gear klu``, and the wm runs the later ``method=gear klu reltol=5e-4`` of
``signoff/fusarow.toml``. The access, wake and powergate runs are later still: they ran on the
circuits of commit 661853a (READY's refusal of early edges, the replica's dummy gates, of which the
wake runs had 136 in place of 128) with the configuration's options and each deck's own (trapezoidal
integration at ``reltol=1e-4`` in the access deck, ``xtrtol=3`` in the wake deck), in a scratch
configuration ``build/xc/xc.toml`` with the same crossing corners.

Results
-------

Every figure below is from the schematic with the kit's devices, and the access bench simulates
the array as its extracted layout (capacitance only), as ``signoff/fusarow.toml`` lists it. Each
table names the run folders under ``build/crossings/`` that printed its figures.

Cell margins
~~~~~~~~~~~~

The ``snm`` bench ran at every crossing (folder ``snm``) and the ``wm`` bench at ss_hot (folder
``wm_a``), both at 1.08 V with two mismatch samples, whose figures are given in sample order.
The passives do not enter these benches, so ss_bcs and ff_wcs give the cell the same
transistors, supply and temperature as the corners ss and ff, and ff_lowv_hot gives it the same
as ff. The snm runs print the same figures there as at those corners.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Crossing
     - rsnm_m4s_mv (at least 40)
     - rsnm_m6s_mv (stretch, at least 0)
     - wm_m4s_mv (at least 100)
   * - ss_hot
     - 136.66, 131.09
     - 111.01, 102.73
     - 377.90, 378.71
   * - ff_lowv_hot
     - 64.71, 57.91
     - 38.96, 28.93
     - not run, same cell conditions as ff (494.67, 495.67)
   * - ss_bcs
     - 168.41, 164.04
     - 142.29, 135.77
     - not run, same cell conditions as ss (309.58, 310.15)
   * - ff_wcs
     - 64.71, 57.91
     - 38.96, 28.93
     - not run, same cell conditions as ff (494.67, 495.67)

Column path
~~~~~~~~~~~

The ``column`` bench (folder ``column``) writes and reads one column pair through colio, the
sense amplifier and the output latch, with a fixed sense-enable time. Its row
``column_function`` allows no wrong bit. The smallest split at sense enable has no row.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Crossing
     - errors (at most 0)
     - split_mv
     - q_held
   * - ss_hot
     - 0
     - 74.66
     - 1
   * - ff_lowv_hot
     - 0
     - 128.85
     - 1
   * - ss_bcs
     - 0
     - 81.38
     - 1
   * - ff_wcs
     - 0
     - 200.97
     - 1

VDDP detector
~~~~~~~~~~~~~

The ``detector`` bench (folder ``detector``) ramps VDDP up and down in 4 µs with the header
enabled. The rows are the project's own: ``detector_rise`` (0.5 to 0.8 of VDD),
``detector_rise_cold`` (at least 0.575 of VDD, held at ss and sf, and compared here at the two
ss crossings), ``detector_rise_margin`` (at least 50 mV) and ``detector_hysteresis`` (at least 100 mV).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Crossing
     - trip_rise_v
     - trip_rise_frac
     - trip_fall_v
     - hysteresis_mv
     - rise_margin_mv
   * - ss_hot
     - 0.6254
     - 0.5801
     - 0.3213
     - 304.1
     - 81.2
   * - ff_lowv_hot
     - 0.6161
     - 0.5721
     - 0.2718
     - 344.3
     - 63.5
   * - ss_bcs
     - 0.6516
     - 0.6044
     - 0.3277
     - 324.0
     - 108.5
   * - ff_wcs
     - 0.7762
     - 0.5902
     - 0.3248
     - 451.4
     - 103.8

Access path
~~~~~~~~~~~

The ``access`` bench (folder ``access_cross``) reads the farthest cell at both speeds, writes,
and reads again, on the extracted array, at the 10 ns period of the pin rules, with the second
replica word line loaded by its 128 dummy gates. The last four columns are the project's own
rows: ``wl_sae_ratio`` (1.8 to 2.2), ``split_gain`` (at least 1.3), ``precharge_after_wl`` and
``precharge_after_sae`` (both at least 0 ns). Every run ran all eight accesses.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 11 9 11 11 11 11

   * - Crossing
     - t_fast_ns (at most 5)
     - t_slow_ns (at most 10)
     - split_slow_mv (at least 120)
     - errors (at most 0)
     - wl_sae_ratio
     - split_gain
     - pre_after_wl_ns
     - pre_after_sae_ns
   * - ss_hot
     - 2.938
     - 3.505
     - 420.3
     - 0
     - 2.020
     - 1.873
     - 1.230
     - 0.341
   * - ff_lowv_hot
     - 1.792
     - 2.124
     - 537.9
     - 0
     - 1.995
     - 2.232
     - 0.800
     - 0.238
   * - ss_bcs
     - 2.956
     - 3.526
     - 377.8
     - 0
     - 2.042
     - 1.714
     - 1.180
     - 0.310
   * - ff_wcs
     - 1.245
     - 1.496
     - 632.1
     - 0
     - 1.943
     - 2.255
     - 0.568
     - 0.162

Every figure meets its row. An earlier run of these crossings, with an ideal 32 fF capacitor on
the second replica word line and the deck under Gear at ``reltol=5e-4``, gave ``wl_sae_ratio``
1.812 at ff_wcs, 1.855 at ff_lowv_hot, 1.891 at ss_hot and 1.923 at ss_bcs. With the dummy gates
the ratio lies between 1.943 and 2.042 at the crossings.

Wake-up
~~~~~~~

The ``wake`` bench (folder ``wake_cross``) wakes the macro after 1 µs of sleep and from a
collapsed VDDP, and judges retention on every cell and the first reads. The header's ramp and the
sequencer's handshake move in opposite ways with temperature and supply, so its worst case need
not lie at a corner of the specification. It ran with the final sequencer and the 136 dummy gates
that the replica had then, which no fast read drives (the wake bench reads at fast speed only).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Crossing
     - t_wake_ns (at most 20)
     - after 1 µs of sleep
     - from a collapsed VDDP
     - retained
     - first_read_errors
   * - ss_hot
     - 10.812
     - 9.843
     - 10.812
     - 1
     - 0
   * - ff_lowv_hot
     - 7.142
     - 6.566
     - 7.142
     - 1
     - 0
   * - ss_bcs
     - 10.674
     - 9.861
     - 10.674
     - 1
     - 0
   * - ff_wcs
     - 5.435
     - 4.940
     - 5.435
     - 1
     - 0

Every wake row is met at every crossing. The worst wake-up moves off the corners of the
specification to ss_hot (10.812 ns), where the header's pmos is weakest and the slow transistors
still run the handshake, against 10.66 ns at ss in the CI of commit b8ec0ad. The stretch row
(at most 10 ns) is missed at ss_hot and ss_bcs as at ss.

Power gate
~~~~~~~~~~

The ``powergate`` bench (folder ``pg_cross``) charges VDDP from 0 V through the header into the
macro's VDDP side. Its rows are the project's own: ``inrush`` (at most 10 mA) and ``vddp_ramp``
(at most 2.5 ns). It ran with the configuration's solver options and the final circuits.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Crossing
     - inrush_ma
     - vddp_ramp_ns
     - vddp_load_pf
   * - ss_hot
     - 2.160
     - 1.471
     - 2.249
   * - ff_lowv_hot
     - 3.540
     - 0.834
     - 2.079
   * - ss_bcs
     - 2.254
     - 1.292
     - 2.058
   * - ff_wcs
     - 5.954
     - 0.679
     - 2.271

The slowest ramp is at ss_hot (1.471 ns, against 1.392 ns at ss in a ``signoff sim`` of the same
circuits), because the header's pmos is weakest there, and the largest inrush at ff_wcs (5.954 mA,
against 5.84 mA at ff). Both stay well inside their rows.

What was not run
----------------

The wm bench was not run at ff_lowv_hot, ss_bcs and ff_wcs. At 1.08 V the passives do not enter
it, so those runs would repeat the wm runs at ff and ss. The table gives the figures of those runs
(``signoff sim signoff/fusarow.toml wm --corner ss`` and ``--corner ff``, schematic, two
samples each).

The sleep, power and march benches were not run at the crossings, because none of them is the
shortest bench of a block. The sleep entry was therefore run at no crossing, and the wake-up only
through the ``wake`` bench above. The access bench ran without mismatch, so the project's
row ``function_mismatch`` is not judged at any crossing.

The cell margins were not run at 1.32 V at ff_wcs, since their rows hold them at 1.08 V.
