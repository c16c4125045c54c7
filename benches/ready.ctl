* Fusarow READY order after a reset or a wake-up
* At READY's first rise after ready_from, DONE must be low, RWLOFF high and PRE_N low, and
* READY must rise before ready_by. Where ready_cycle is 1, DONE must also have been high
* between ready_from and that rise. Both results multiply into ready_order and wake_cycle.

* first READY rise after ready_from, or 1 s later if it never rises
let ready_moved = (time gt ready_from) * (v(ready) gt half)
let ready_first = minimum(time + (1 - ready_moved))
let ready_at = min(ready_first, ready_by)

* levels as READY rises; each starts at a failing level, which a failed measure keeps
let done_level = 2 * half
let rwloff_level = 0
let pre_level = 2 * half
meas tran done_level find v(xdut.done) at=$&ready_at
meas tran rwloff_level find v(xdut.rwloff) at=$&ready_at
meas tran pre_level find v(xdut.pre_n) at=$&ready_at
let ready_order = ready_order * (ready_first lt ready_by) * (done_level lt half) * (rwloff_level gt half) * (pre_level lt half)

* replica-only cycle before READY
if ready_cycle eq 1
  let ready_window = (time gt ready_from) * (time lt ready_at)
  let wake_cycle = wake_cycle * (vecmax(ready_window * (v(xdut.done) gt half)) gt 0)
end
