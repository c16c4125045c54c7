* Fusarow array read-write bench, one pulsed control line
* The bench sets cycles, change, edge, supply, pin, rise, fall and active. The line of pin is
* high from rise to fall after the start of every access whose entry in active is 1.
let wave = vector(8 * cycles + 2)
let wave[0] = 0
let wave[1] = 0
let points = 1
let k = 0
while k lt cycles
  if active[k] eq 1
    let wave[2 * points] = change[k] + rise
    let wave[2 * points + 1] = 0
    let wave[2 * points + 2] = change[k] + rise + edge
    let wave[2 * points + 3] = supply
    let wave[2 * points + 4] = change[k] + fall
    let wave[2 * points + 5] = supply
    let wave[2 * points + 6] = change[k] + fall + edge
    let wave[2 * points + 7] = 0
    let points = points + 4
  end
  let k = k + 1
end
let wave = wave[0, 2 * points - 1]
alter vin$pin pwl = wave
