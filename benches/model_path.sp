Fusarow model path: wake-up and read stages

.include model_path.inc

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(ready) v(sleep)
.save v(xdut.hdr) v(xdut.pwr_ok) v(xdut.vddp) v(xdut.done) v(xdut.rwloff)
.save v(xdut.pre_n_s) v(xdut.pre_n) v(xdut.wlen) v(xdut.wl15) v(xdut.sae) v(xdut.xsa7.qbi)
.tran 50p 41n 0 1n

.control
* After the wake-up from a collapsed VDDP, a slow read of word 30 sets every Q bit opposite
* to the timed fast read of word 31. Both words lie in the far row.
let first_edge = 21n
let period = 10n
compose cycle_slot    values 0  1
compose cycle_we      values 0  0
compose cycle_address values 30 31
compose cycle_data    values 0  0
compose cycle_speed   values 1  0
.include sequence.ctl
.include model_asleep.ctl
run
.include model_wake.ctl

* reads against the checkerboard
let start_checker = 1
.include reads.ctl

* stage edges of the slow and the fast read
let which = 0
foreach speed slow fast
  let after = cycle_edge[which]
  let before = after - 1n
  let which = which + 1
  meas tran {$speed}_clk when v(clk)=half rise=1 td=$&before
  meas tran {$speed}_pre when v(xdut.pre_n_s)=half rise=1 td=$&after
  meas tran {$speed}_wlen when v(xdut.wlen)=half rise=1 td=$&after
  meas tran {$speed}_wl when v(xdut.wl15)=half rise=1 td=$&after
  meas tran {$speed}_sae when v(xdut.sae)=half rise=1 td=$&after
  meas tran {$speed}_latch when v(xdut.xsa7.qbi)=half cross=1 td=$&after
  meas tran {$speed}_wlen_fall when v(xdut.wlen)=half fall=1 td=$&after
  meas tran {$speed}_rwloff when v(xdut.rwloff)=half rise=1 td=$&after
  meas tran {$speed}_pre_fall when v(xdut.pre_n)=half fall=1 td=$&after
  meas tran {$speed}_done_fall when v(xdut.done)=half fall=1 td=$&after
end

* clock edge to the last Q bit of the fast read
let after = cycle_edge[1]
.include qtime.ctl
let t_path_fast_ns = (q_last - fast_clk) * 1e9

* stage delays in the order of the access sequence
let t_clk_capture_ns = (fast_pre - fast_clk) * 1e9
let t_capture_wlen_ns = (fast_wlen - fast_pre) * 1e9
let t_wlen_wl_ns = (fast_wl - fast_wlen) * 1e9
let t_wl_sae_fast_ns = (fast_sae - fast_wl) * 1e9
let t_wl_sae_slow_ns = (slow_sae - slow_wl) * 1e9
let t_sae_latch_ns = (fast_latch - fast_sae) * 1e9
let t_latch_q_ns = t_path_fast_ns - (fast_latch - fast_clk) * 1e9
let t_wl_off_ns = (fast_rwloff - fast_wlen_fall) * 1e9
let t_done_clear_ns = (fast_done_fall - fast_pre_fall) * 1e9

echo "t_clk_capture_ns = $&t_clk_capture_ns"
echo "t_capture_wlen_ns = $&t_capture_wlen_ns"
echo "t_wlen_wl_ns = $&t_wlen_wl_ns"
echo "t_wl_sae_fast_ns = $&t_wl_sae_fast_ns"
echo "t_wl_sae_slow_ns = $&t_wl_sae_slow_ns"
echo "t_sae_latch_ns = $&t_sae_latch_ns"
echo "t_latch_q_ns = $&t_latch_q_ns"
echo "t_wl_off_ns = $&t_wl_off_ns"
echo "t_done_clear_ns = $&t_done_clear_ns"
echo "t_path_fast_ns = $&t_path_fast_ns"
echo "errors = $&errors"
rusage time
.endc
.end
