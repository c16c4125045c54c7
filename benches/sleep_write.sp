Fusarow sleep request just before a write

.include ../ip/fusarow.sp
.include macro.inc
.include pins.inc

* array starts as the checkerboard
.param checker=1
.include array_contents.inc

.save v(xdut.hdr)
.tran 50p 35n 0 1n

.control
* word 31 written with all ones, the inverse of its checkerboard word, at the fast speed:
* EN, WE and every A and D bit high from 15 ns, CLK high from 20 to 25 ns
let supply = @vbench[dc]
let edge = 100p
let clock_edge = 20n
let target = 31
let target_data = 255
let inputs = vector(6) * 0
let inputs[2] = clock_edge - 5n
let inputs[4] = clock_edge - 5n + edge
let inputs[5] = supply
foreach pin en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
  alter vin$pin pwl = inputs
end
let clock = vector(10) * 0
let clock[2] = clock_edge
let clock[4] = clock_edge + edge
let clock[5] = supply
let clock[6] = clock_edge + 5n
let clock[7] = supply
let clock[8] = clock_edge + 5n + edge
alter vinclk pwl = clock

* SLEEP rising 0.15 ns before the write's edge
let sleep_wave = vector(6) * 0
let sleep_wave[2] = clock_edge - 0.15n
let sleep_wave[4] = clock_edge - 0.15n + edge
let sleep_wave[5] = supply
alter vinsleep pwl = sleep_wave
.include cell_nodes.ctl
run
let half = 0.5 * supply
let moment = time[length(time) - 1] - 0.5n

* every cell 15 ns after the edge: the other words as the checkerboard, the target word whole
let word = vector(32)
let parity = floor(word / 2) + word - 2 * floor(word / 2)
let memory = 255 * (parity - 2 * floor(parity / 2))
.include cells.ctl
let other_errors = wrong_bits - word_wrong[target]
let target_old = 8 - word_wrong[target]
let memory[target] = target_data
.include cells.ctl
let target_new = 8 - word_wrong[target]
let target_whole = (target_old eq 8) + (target_new eq 8)
let sleep_write_errors = other_errors + (target_whole eq 0)

* the header off at the end
let hdr_level = 0
meas tran hdr_level find v(xdut.hdr) at=$&moment
let slept = hdr_level gt half

echo "sleep_write_errors = $&sleep_write_errors"
echo "target_written = $&target_new"
echo "slept = $&slept"
rusage time
rusage tranpoints
.endc
.end
