* Fusarow array read-write bench, one level control line
* The bench sets cycles, change, edge, supply, pin and level. The line of pin starts low and
* changes at the start of an access only where its level does.
let wave = vector(4 * cycles + 2)
let wave[0] = 0
let wave[1] = 0
let points = 1
let previous = 0
let k = 0
while k lt cycles
  if level[k] ne previous
    let wave[2 * points] = change[k]
    let wave[2 * points + 1] = previous * supply
    let wave[2 * points + 2] = change[k] + edge
    let wave[2 * points + 3] = level[k] * supply
    let points = points + 2
    let previous = level[k]
  end
  let k = k + 1
end
let wave = wave[0, 2 * points - 1]
alter vin$pin pwl = wave
