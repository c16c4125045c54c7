* Fusarow time of the last Q bit to change
* Sets q_last to the time at which the last Q bit crosses half supply after the time in
* after. A bit that never moves counts as crossing 1 s later, so every time built on it fails.
let q_last = 0
foreach bit 0 1 2 3 4 5 6 7
  meas tran q_from find v(q$bit) at=$&after
  let moved = (time gt after) * ((v(q$bit) gt half) ne (q_from gt half))
  let q_cross = minimum(time + (1 - moved))
  let q_last = max(q_last, q_cross)
end
