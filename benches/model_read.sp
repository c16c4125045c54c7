Fusarow model check: one fast read of the whole macro

.include model_top.inc
.include macro.inc
.include pins.inc

* array starts in the checkerboard
.param checker=1
.include array_contents.inc

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.tran 50p 34n 0 1n

.control
* A fast read of word 30 sets every Q bit opposite to the timed fast read of word 31. Reset is
* released at 0.5 ns, and READY rises before 10 ns at ss.
let first_edge = 14n
let period = 10n
compose cycle_slot    values 0  1
compose cycle_we      values 0  0
compose cycle_address values 30 31
compose cycle_data    values 0  0
compose cycle_speed   values 0  0
.include sequence.ctl
alter vinrst_n pwl = [ 0 0 0.5n 0 0.6n $&supply ]
run
let start_checker = @vchecker[dc]
.include reads.ctl

* clock edge to the last Q bit of the fast read
let after = cycle_edge[1]
let before = after - 1n
meas tran clk_rise when v(clk)=half rise=1 td=$&before
.include qtime.ctl
let t_read_fast_ns = (q_last - clk_rise) * 1e9

echo "t_read_fast_ns = $&t_read_fast_ns"
echo "errors = $&errors"
rusage time
.endc
.end
