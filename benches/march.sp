Fusarow march: checkerboard and inverse rows

.include ../ip/fusarow.sp
.include macro.inc
.include pins.inc

* array starts all zeros
.param checker=0
.include array_contents.inc

* read speed of every access, from the row's speed parameter
VSPEEDLEVEL speed_level 0 {speed}
RSPEEDLEVEL speed_level 0 1meg

* Integrate with the configuration's Gear method. Trapezoidal integration stopped the fast-speed
* march with 'timestep too small' at node vdd in a read, at reltol 5e-4 and 2e-4 and with rshunt.

.save v(clk) v(vbench) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(ready)
.tran 50p 734n 0 1n

.control
let first_edge = 14n
let period = 10n
let cycle_slot = vector(72)
let cycle_we = 0 * cycle_slot
let cycle_address = 0 * cycle_slot
let cycle_data = 0 * cycle_slot
let cycle_speed = 0 * cycle_slot + @vspeedlevel[dc]

* checkerboard to all 32 words, then read back
let word = 0
while word lt 32
  let parity = floor(word / 2) + word - 2 * floor(word / 2)
  let cycle_we[word] = 1
  let cycle_address[word] = word
  let cycle_data[word] = 255 * (parity - 2 * floor(parity / 2))
  let cycle_address[word + 32] = word
  let word = word + 1
end

* inverse to both words of the first and the last row, then read back
compose inverse values 0 1 30 31
let k = 0
while k lt 4
  let word = inverse[k]
  let cycle_we[64 + k] = 1
  let cycle_address[64 + k] = word
  let cycle_data[64 + k] = 255 - cycle_data[word]
  let cycle_address[68 + k] = word
  let k = k + 1
end

.include sequence.ctl
run
let start_checker = @vchecker[dc]
.include reads.ctl
echo "errors = $&errors"
echo "reads = $&reads"
rusage time
.endc
.end
