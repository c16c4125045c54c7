* Fusarow input sequence
* The bench sets first_edge, period and one entry per access in cycle_slot, cycle_we,
* cycle_address, cycle_data and cycle_speed. An access in slot k has its CLK edge at
* first_edge + k * period, and its inputs change half a period before it. A sequence needs two
* accesses at least, because ngspice takes a vector of one entry as a scalar that cannot be indexed.

* timing of the accesses
let supply = @vbench[dc]
let edge = 100p
let cycles = length(cycle_we)
let cycle_edge = first_edge + period * cycle_slot
let change = cycle_edge - period / 2

* clock: one pulse per access
let clock = vector(8 * cycles + 2)
let clock[0] = 0
let clock[1] = 0
let k = 0
while k lt cycles
  let clock[8 * k + 2] = cycle_edge[k]
  let clock[8 * k + 3] = 0
  let clock[8 * k + 4] = cycle_edge[k] + edge
  let clock[8 * k + 5] = supply
  let clock[8 * k + 6] = cycle_edge[k] + period / 2
  let clock[8 * k + 7] = supply
  let clock[8 * k + 8] = cycle_edge[k] + period / 2 + edge
  let clock[8 * k + 9] = 0
  let k = k + 1
end
alter vinclk pwl = clock

* enable: high from each access, low after one that no access follows in the next slot
let wave = vector(8 * cycles + 2)
let wave[0] = 0
let wave[1] = 0
let points = 1
let high = 0
let k = 0
while k lt cycles
  if high eq 0
    let wave[2 * points] = change[k]
    let wave[2 * points + 1] = 0
    let wave[2 * points + 2] = change[k] + edge
    let wave[2 * points + 3] = supply
    let points = points + 2
    let high = 1
  end
  let next = cycle_slot[k] + 2
  if k lt cycles - 1
    let next = cycle_slot[k + 1]
  end
  if next gt cycle_slot[k] + 1
    let wave[2 * points] = change[k] + period
    let wave[2 * points + 1] = supply
    let wave[2 * points + 2] = change[k] + period + edge
    let wave[2 * points + 3] = 0
    let points = points + 2
    let high = 0
  end
  let k = k + 1
end
let wave = wave[0, 2 * points - 1]
alter vinen pwl = wave

* write enable and speed
let level = cycle_we
set pin = we
.include level.ctl
let level = cycle_speed
set pin = speed
.include level.ctl

* address and data bits
let weight = 1
foreach bit 0 1 2 3 4
  let level = floor(cycle_address / weight) - 2 * floor(cycle_address / (2 * weight))
  set pin = a$bit
  .include level.ctl
  let weight = 2 * weight
end
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let level = floor(cycle_data / weight) - 2 * floor(cycle_data / (2 * weight))
  set pin = d$bit
  .include level.ctl
  let weight = 2 * weight
end
