Fusarow supply current at 100 MHz, alternating fast reads and writes

.include ../ip/fusarow.sp
.include macro.inc
.include pins.inc

* array starts as the checkerboard
.param checker=1
.include array_contents.inc

.save v(clk) v(vbench) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) vvdd#branch vvdda#branch
.tran 50p 116n 0 1n

.control
* The inverse word is written to a low word, then a high word is read, moving outward.
let first_edge = 14n
let period = 10n
compose cycle_slot    values 0   1   2   3   4   5   6   7   8   9
compose cycle_we      values 1   0   1   0   1   0   1   0   1   0
compose cycle_address values 0   31  1   30  2   29  3   28  4   27
compose cycle_data    values 255 0   0   0   0   0   255 0   255 0
compose cycle_speed   values 0   0   0   0   0   0   0   0   0   0
.include sequence.ctl
run
let start_checker = @vchecker[dc]
.include reads.ctl

* mean current from every supply pin over the last eight cycles
let supply_current = -i(vvdd) - i(vvdda)
let from = cycle_edge[2]
let to = cycle_edge[9] + period
meas tran supply_mean avg supply_current from=$&from to=$&to
let i_supply_ua = supply_mean * 1e6
echo "i_supply_ua = $&i_supply_ua"
echo "errors = $&errors"
rusage time
.endc
.end
