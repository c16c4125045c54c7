Fusarow sleep current, settled, in two held states and after a cut wake-up

.include ../ip/fusarow.sp
.include macro.inc
.include pins.inc

* array starts as the checkerboard
.param checker=1
.include array_contents.inc

* step grid, shaped by grid.ctl
VGRID grid 0 PWL(0 0)
RGRID grid 0 1meg

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.vddp) vvdd#branch vvdda#branch
.save v(sleep) v(xdut.pwr_ok) v(xdut.done)
.tran 50p 60110n 0 10n

.control
* Q all ones after a write and a read of word 5, then the first sleep. SLEEP falls and rises
* again during the replica-only cycle of the wake-up, which starts the second sleep. After it, a
* read of word 12 leaves Q all zeros and a write of ones goes to word 21, another row and column,
* before the third sleep. Slot 4007 is the first whose inputs change at least 38 ns after SLEEP falls.
let first_edge = 20n
let period = 10n
compose cycle_slot    values 0   1   4007 4008
compose cycle_we      values 1   0   0    1
compose cycle_address values 5   5   12   21
compose cycle_data    values 255 0   0    255
compose cycle_speed   values 0   0   0    0
.include sequence.ctl

* three sleeps of 20 us, the last from the idle slot after the write to the end of the run
* SLEEP rises again 1.25 ns after it falls, between PWR_OK rising (0.9 ns at the pins) and the
* replica-only cycle's DONE; sleep_in_wake_cycle shows that it did.
let settle = 20u
let reraise = 1.25n
let sleep_times = vector(5)
let sleep_times[0] = 45n
let sleep_times[1] = 45n + settle
let sleep_times[2] = sleep_times[1] + reraise
let sleep_times[3] = sleep_times[2] + settle
let sleep_times[4] = cycle_edge[3] + period
let sleep_wave = vector(22) * 0
let toggle = 0
while toggle lt 5
  let before = toggle - 2 * floor(toggle / 2)
  let sleep_wave[4 * toggle + 2] = sleep_times[toggle]
  let sleep_wave[4 * toggle + 3] = before * supply
  let sleep_wave[4 * toggle + 4] = sleep_times[toggle] + edge
  let sleep_wave[4 * toggle + 5] = (1 - before) * supply
  let toggle = toggle + 1
end
alter vinsleep pwl = sleep_wave

* 1 ns steps around the accesses, the wake-ups and the sleep entries, up to 10 ns in the sleeps
let grid_from = vector(3) * 0
let grid_to = vector(3) * 0
let grid_to[0] = sleep_times[0] + 10n
let grid_from[1] = sleep_times[1] - 5n
let grid_to[1] = sleep_times[2] + 20n
let grid_from[2] = sleep_times[3] - 5n
let grid_to[2] = sleep_times[4] + 10n
.include grid.ctl
run
let start_checker = @vchecker[dc]
.include reads.ctl

* SLEEP's second rise between PWR_OK rising and DONE rising in the cut wake-up; each time
* starts at a value that fails the order, which a failed measure keeps
* DONE can pulse while VDDP ramps, so the cycle's DONE is its first rise after PWR_OK.
let woken = sleep_times[1]
let pwr_ok_rise = 1
let sleep_rise = 0
let done_rise = 0
meas tran pwr_ok_rise when v(xdut.pwr_ok)=half rise=1 td=$&woken
meas tran sleep_rise when v(sleep)=half rise=1 td=$&woken
meas tran done_rise when v(xdut.done)=half rise=1 td=$&pwr_ok_rise
let sleep_in_wake_cycle = (pwr_ok_rise lt sleep_rise) * (sleep_rise lt done_rise)
let pwr_ok_after_ns = (pwr_ok_rise - woken) * 1e9
let sleep_after_ns = (sleep_rise - woken) * 1e9
let done_after_ns = (done_rise - woken) * 1e9

* supply current averaged and VDDP drift over the last 2 us of each sleep; each starts at a
* failing value, which a failed measure keeps
let supply_current = -i(vvdd) - i(vvdda)
let average = 2u
let sleep_end = vector(3)
let sleep_end[0] = sleep_times[1]
let sleep_end[1] = sleep_times[3]
let sleep_end[2] = time[length(time) - 1]
let which = 0
foreach state ones wake_cycle zeros
  let until = sleep_end[which] - 1n
  let from = sleep_end[which] - average
  let current_mean = 1
  let vddp_until = supply
  let vddp_from = 0
  meas tran current_mean avg supply_current from=$&from to=$&until
  meas tran vddp_until find v(xdut.vddp) at=$&until
  meas tran vddp_from find v(xdut.vddp) at=$&from
  let i_sleep_{$state}_ua = current_mean * 1e6
  let vddp_{$state}_v = vddp_until
  let vddp_{$state}_drift = (vddp_until - vddp_from) * 1e3 / (average * 1e6)
  let which = which + 1
end
let i_sleep_ua = max(max(i_sleep_ones_ua, i_sleep_wake_cycle_ua), i_sleep_zeros_ua)
let vddp_drift_mv_per_us = max(max(abs(vddp_ones_drift), abs(vddp_wake_cycle_drift)), abs(vddp_zeros_drift))

echo "i_sleep_ua = $&i_sleep_ua"
echo "i_sleep_ones_ua = $&i_sleep_ones_ua"
echo "i_sleep_wake_cycle_ua = $&i_sleep_wake_cycle_ua"
echo "i_sleep_zeros_ua = $&i_sleep_zeros_ua"
echo "vddp_settled_v = $&vddp_ones_v"
echo "vddp_wake_cycle_v = $&vddp_wake_cycle_v"
echo "vddp_drift_mv_per_us = $&vddp_drift_mv_per_us"
echo "sleep_in_wake_cycle = $&sleep_in_wake_cycle"
echo "pwr_ok_after_ns = $&pwr_ok_after_ns"
echo "sleep_after_ns = $&sleep_after_ns"
echo "done_after_ns = $&done_after_ns"
echo "errors = $&errors"
rusage time
rusage tranpoints
.endc
.end
