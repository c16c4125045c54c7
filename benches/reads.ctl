* Fusarow read checks
* Each read must return the word that the bench's copy of the array holds, strobed 0.9 of a
* period after its edge, and Q must still show the last read word at the same point of every
* later write. The array starts as the checkerboard where start_checker is 1, else all zeros.

* the bench's copy of the array
let half = 0.5 * supply
let word = vector(32)
let parity = floor(word / 2) + word - 2 * floor(word / 2)
let memory = 255 * (parity - 2 * floor(parity / 2)) * start_checker

* every access in order
let errors = 0
let reads = 0
let last = -1
let k = 0
while k lt cycles
  let strobe = cycle_edge[k] + 0.9 * period
  let address = cycle_address[k]
  let expect = last
  if cycle_we[k] eq 1
    let memory[address] = cycle_data[k]
  else
    let expect = memory[address]
    let last = expect
    let reads = reads + 1
  end
  if expect ge 0
    let weight = 1
    foreach bit 0 1 2 3 4 5 6 7
      meas tran q_level find v(q$bit) at=$&strobe
      let wanted = floor(expect / weight) - 2 * floor(expect / (2 * weight))
      let errors = errors + ((q_level gt half) ne wanted)
      let weight = 2 * weight
    end
  end
  let k = k + 1
end
