Fusarow read access at the farthest cell

.include ../ip/fusarow.sp
.include macro.inc
.include pins.inc

* array starts all zeros
.param checker=0
.include array_contents.inc

* CLK period of the pin rules, and the first EN edge at 9 ns, 1.6 ns after READY at ss
* The period is the datasheet's least, so every corner proves it. make period walks it down.
.param clk_period=10n
.param first_edge={9n + clk_period / 2}
.csparam clk_period={clk_period}
.csparam first_edge={first_edge}

* Tighten reltol in this deck alone. At the configuration's 5e-4 three of nine runs stopped with
* 'timestep too small' at node vdd as DONE entered the sequencer in a read, and under 1e-4 every
* run went through. Trapezoidal integration gives the figures of Gear within 1.2 % at this
* tolerance in three quarters of the CPU time.
.option reltol=1e-4 method=trap

.save v(clk) v(vbench) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(ready)
.save v(xdut.wl15) v(xdut.sae) v(xdut.pre_n) v(xdut.done)
.save v(xdut.sat0) v(xdut.sat1) v(xdut.sat2) v(xdut.sat3) v(xdut.sat4) v(xdut.sat5) v(xdut.sat6) v(xdut.sat7)
.save v(xdut.sab0) v(xdut.sab1) v(xdut.sab2) v(xdut.sab3) v(xdut.sab4) v(xdut.sab5) v(xdut.sab6) v(xdut.sab7)
.tran 50p {first_edge + 8 * clk_period} 0 1n

.control
* Far word 31 and its neighbour 30 are written, read fast, Q is held through a write of word 1,
* then both are read slow. Reads in slots 3 and 7 are the timed ones.
let period = clk_period
compose cycle_slot    values 0   1   2   3   4   5   6   7
compose cycle_we      values 1   1   0   0   1   0   0   0
compose cycle_address values 31  30  30  31  1   1   30  31
compose cycle_data    values 170 85  0   0   85  0   0   0
compose cycle_speed   values 0   0   0   0   0   0   1   1
.include sequence.ctl
run
let start_checker = @vchecker[dc]
.include reads.ctl

* every access raises DONE once, and a refused edge none
let runs_from = cycle_edge[0] - period / 2
.include runs.ctl

* reset release to READY, for the first edge's place
meas tran ready_rise when v(ready)=half rise=1
let t_reset_ready_ns = (ready_rise - 2n) * 1e9

* access time and sequence edges of the fast and the slow read
let wl_half = v(xdut.wl15) - half
let sae_half = v(xdut.sae) - half
let pre_half = v(xdut.pre_n) - half
compose timed values 3 7
let pre_after_wl_ns = 1e3
let pre_after_sae_ns = 1e3
let pre_before_wl_ns = 1e3
let which = 0
foreach speed fast slow
  let after = cycle_edge[timed[which]]
  let which = which + 1
  let before = after - 1n
  meas tran clk_rise when v(clk)=half rise=1 td=$&before
  .include qtime.ctl
  let {$speed}_ns = (q_last - clk_rise) * 1e9
  .include cycle.ctl
  let {$speed}_cycle_ns = cycle_ns
  .include edges.ctl
  let {$speed}_wl_sae_ns = wl_sae_ns

  * smallest split at the sense amplifier inputs as SAE rises
  let {$speed}_split_mv = 1e4
  foreach bit 0 1 2 3 4 5 6 7
    meas tran sat_level find v(xdut.sat$bit) when sae_half=0 rise=1 td=$&after
    meas tran sab_level find v(xdut.sab$bit) when sae_half=0 rise=1 td=$&after
    let {$speed}_split_mv = min({$speed}_split_mv, abs(sat_level - sab_level) * 1000)
  end
end

* speed ratio, and a slow split that is not clearly larger counts as an access error
let wl_sae_ratio = slow_wl_sae_ns / fast_wl_sae_ns
let split_gain = slow_split_mv / fast_split_mv
let errors = errors + (split_gain lt 1.3) + abs(accesses_run - cycles)

echo "t_fast_ns = $&fast_ns"
echo "t_slow_ns = $&slow_ns"
echo "split_fast_mv = $&fast_split_mv"
echo "split_slow_mv = $&slow_split_mv"
echo "wl_sae_fast_ns = $&fast_wl_sae_ns"
echo "wl_sae_slow_ns = $&slow_wl_sae_ns"
echo "wl_sae_ratio = $&wl_sae_ratio"
echo "split_gain = $&split_gain"
echo "pre_after_wl_ns = $&pre_after_wl_ns"
echo "pre_after_sae_ns = $&pre_after_sae_ns"
echo "pre_before_wl_ns = $&pre_before_wl_ns"
echo "cycle_fast_ns = $&fast_cycle_ns"
echo "cycle_slow_ns = $&slow_cycle_ns"
echo "t_reset_ready_ns = $&t_reset_ready_ns"
echo "reads = $&reads"
echo "accesses_run = $&accesses_run"
echo "errors = $&errors"
rusage time
.endc
.end
