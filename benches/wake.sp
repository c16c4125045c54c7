Fusarow wake-up and retention

.include ../ip/fusarow.sp
.include macro.inc

* array starts as the checkerboard
.param checker=1
.include array_contents.inc

* phases: after reset, after 1 us of sleep, after 1 us of sleep with VDDP collapsed
.param sleep_one=40n wake_one={sleep_one+1u} sleep_two={wake_one+40n} wake_two={sleep_two+1u}
.csparam sleep_one={sleep_one}
.csparam wake_one={wake_one}
.csparam sleep_two={sleep_two}
.csparam wake_two={wake_two}

* reset released at 2 ns; no write and no slow read
VINrst_n rst_n_src 0 PWL(0 0 2n 0 2.1n {vdd})
VINwe we_src 0 0
VINspeed speed_src 0 0
VINd0 d0_src 0 0
VINd1 d1_src 0 0
VINd2 d2_src 0 0
VINd3 d3_src 0 0
VINd4 d4_src 0 0
VINd5 d5_src 0 0
VINd6 d6_src 0 0
VINd7 d7_src 0 0

* XSPICE elements make ngspice take trtol=1 for the whole deck; xtrtol=3 keeps it under the
* default of 7 that every other bench runs at, and saves a third of the time points.
.option xtrtol=3

* READY copies delayed in XSPICE buffers, as 0 to 1 V levels with 50 ps edges
* The bridge senses READY with 1 ps of delay in place of its default 1 ns, which would push
* every edge 1 ns later than named.
AREADY [ready sleep] [ready_pin_digital sleep_digital] ready_sense
.model ready_sense adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)

* hold READY's first rise until SLEEP rises
* READY also falls while each access is in flight, so the copies follow a flop that READY's
* first rise sets and SLEEP clears, not READY itself.
AREADYHIGH ready_high pullup
.model pullup d_pullup(load=0)
AREADYSEEN ready_high ready_pin_digital null sleep_digital ready_digital null ready_seen
.model ready_seen d_dff(clk_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
AREADY1 ready_digital ready1_digital delay1
.model delay1 d_buffer(rise_delay=1n fall_delay=1n)
AREADY6 ready_digital ready6_digital delay6
.model delay6 d_buffer(rise_delay=6n fall_delay=6n)
AREADY11 ready_digital ready11_digital delay11
.model delay11 d_buffer(rise_delay=11n fall_delay=11n)
AREADY16 ready_digital ready16_digital delay16
.model delay16 d_buffer(rise_delay=16n fall_delay=16n)
AREADYEN ready_digital ready_en_digital delay_en
.model delay_en d_buffer(rise_delay=0.2n fall_delay=0.2n)
AREADYSLEEP ready_digital ready_sleep_digital delay_sleep
.model delay_sleep d_buffer(rise_delay=11.1n fall_delay=100n)
ALEVELS [ready1_digital ready6_digital ready11_digital ready16_digital ready_en_digital ready_sleep_digital]
+ [ready1 ready6 ready11 ready16 ready_en ready_sleep] levels
.model levels dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)

* phase windows and the timed sleeps, 0 to 1 V
VPHASE0 phase0 0 PWL(0 1 {sleep_one} 1 {sleep_one+0.1n} 0)
VPHASE1 phase1 0 PWL(0 0 {sleep_one} 0 {sleep_one+0.1n} 1 {sleep_two} 1 {sleep_two+0.1n} 0)
VPHASE2 phase2 0 PWL(0 0 {sleep_two} 0 {sleep_two+0.1n} 1)
VSLEEPTIMED sleep_timed 0 PWL(0 0 {sleep_one} 0 {sleep_one+0.1n} 1 {wake_one} 1 {wake_one+0.1n} 0
+ {sleep_two} 0 {sleep_two+0.1n} 1 {wake_two} 1 {wake_two+0.1n} 0)
RPHASE0 phase0 0 1meg
RPHASE1 phase1 0 1meg
RPHASE2 phase2 0 1meg
RSLEEPTIMED sleep_timed 0 1meg

* stimulus through 1 kohm and 50 fF before the kit buffers
* Two CLK pulses follow each READY rise by 1 and 11 ns. EN follows READY by 0.2 ns and falls
* with SLEEP. The first sleep request comes 0.1 ns after the second edge, during its read.
BSLEEP sleep_raw 0 V = v(vbench) * (v(phase0) * v(ready_sleep) + v(sleep_timed))
BCLK clk_raw 0 V = v(vbench) * (v(ready1) * (1 - v(ready6)) + v(ready11) * (1 - v(ready16)))
BEN en_raw 0 V = v(vbench) * v(ready_en) * (1 - v(sleep_src) / v(vbench))
RSLEEPS sleep_raw sleep_src 1k
RCLKS clk_raw clk_src 1k
RENS en_raw en_src 1k
CSLEEPS sleep_src 0 50f
CCLKS clk_src 0 50f
CENS en_src 0 50f

* addresses: the first word of a phase until 6 ns after READY, then the second
* (31 and 30 after reset, 0 and 1 after the first sleep, 3 and 5 after the second)
BA0 a0_raw 0 V = v(vbench) * (v(phase0) * (1 - v(ready6)) + v(phase1) * v(ready6) + v(phase2))
BA1 a1_raw 0 V = v(vbench) * (v(phase0) + v(phase2) * (1 - v(ready6)))
BA2 a2_raw 0 V = v(vbench) * (v(phase0) + v(phase2) * v(ready6))
BA3 a3_raw 0 V = v(vbench) * v(phase0)
BA4 a4_raw 0 V = v(vbench) * v(phase0)
RA0S a0_raw a0_src 1k
RA1S a1_raw a1_src 1k
RA2S a2_raw a2_src 1k
RA3S a3_raw a3_src 1k
RA4S a4_raw a4_src 1k
CA0S a0_src 0 50f
CA1S a1_src 0 50f
CA2S a2_src 0 50f
CA3S a3_src 0 50f
CA4S a4_src 0 50f

* bench switch that collapses VDDP during the second sleep, standing for a sleep long enough
* to discharge it
VDIS discharge 0 PWL(0 0 {sleep_two+20n} 0 {sleep_two+20.1n} 1 {wake_two-20n} 1 {wake_two-19.9n} 0)
SDIS xdut.vddp 0 discharge 0 swdischarge
.model swdischarge sw vt=0.5 vh=0.1 ron=100 roff=1e12

* step grid, shaped by grid.ctl
VGRID grid 0 PWL(0 0)
RGRID grid 0 1meg

.save v(vbench) v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(xdut.done) v(xdut.rwloff) v(xdut.pre_n)
* The run ends 30 ns after the second wake-up, 4 ns after the last strobe at ss. A strobe past
* the end fails its measure, which voids the run.
.tran 50p 2110n 0 10n

.control
* 1 ns steps from reset through the first sleep entry, from each wake-up through the next
* sleep entry and the switch closing, and where the switch opens; up to 10 ns in the sleeps
let grid_from = vector(4) * 0
let grid_to = vector(4) * 0
let grid_to[0] = sleep_one + 20n
let grid_from[1] = wake_one - 5n
let grid_to[1] = sleep_two + 40n
let grid_from[2] = wake_two - 25n
let grid_to[2] = wake_two - 15n
let grid_from[3] = wake_two - 5n
let grid_to[3] = wake_two + 30n
.include grid.ctl
.include cell_nodes.ctl
run
let supply = v(vbench)[0]
let half = 0.5 * supply
let stop = time[length(time) - 1]

* checkerboard contents of the 32 words
let word = vector(32)
let parity = floor(word / 2) + word - 2 * floor(word / 2)
let memory = 255 * (parity - 2 * floor(parity / 2))

* reads at the six CLK edges, two after each READY rise, Q strobed 8 ns after the edge
compose read_word values 31 30 0 1 3 5
let read_errors = vector(6) * 0
let read = 0
while read lt 6
  let edge_count = read + 1
  let clk_edge = 1
  meas tran clk_edge when v(clk)=half rise=$&edge_count
  let strobe = clk_edge + 8n
  let expect = memory[read_word[read]]
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    * each bit starts at the wrong level, which a failed measure keeps
    let wanted = floor(expect / weight) - 2 * floor(expect / (2 * weight))
    let q_level = (1 - wanted) * supply
    meas tran q_level find v(q$bit) at=$&strobe
    let read_errors[read] = read_errors[read] + ((q_level gt half) ne wanted)
    let weight = 2 * weight
  end
  let read = read + 1
end
let errors = mean(read_errors) * 6
let sleep_read_errors = read_errors[1]
let first_read_errors = read_errors[0] + read_errors[2] + read_errors[4]

* wake-up time: SLEEP falling to the last Q bit of the first read after it; a failed measure
* of the fall leaves it at 0, which fails the time
let sleep_half = v(sleep) - half
foreach wake one two
  let after = wake_{$wake}
  let before = after - 5n
  let sleep_fall = 0
  meas tran sleep_fall when sleep_half=0 fall=1 td=$&before
  .include qtime.ctl
  let wake_{$wake}_ns = (q_last - sleep_fall) * 1e9
end
let t_wake_ns = max(wake_one_ns, wake_two_ns)

* READY order after reset and after each sleep, with a replica-only cycle before each wake's READY
let ready_order = 1
let wake_cycle = 1
let ready_by = stop - 1n
let ready_from = 2n
let ready_cycle = 0
.include ready.ctl
let ready_cycle = 1
let ready_from = wake_one
.include ready.ctl
let ready_from = wake_two
.include ready.ctl

* retention: every cell 1 ns before each wake-up
let lost = 0
foreach wake one two
  let moment = wake_{$wake} - 1n
  .include cells.ctl
  let lost = lost + wrong_bits
end
let retained = (lost eq 0) * (errors eq 0)

echo "t_wake_ns = $&t_wake_ns"
echo "t_wake_sleep_ns = $&wake_one_ns"
echo "t_wake_collapsed_ns = $&wake_two_ns"
echo "retained = $&retained"
echo "lost_bits = $&lost"
echo "sleep_read_errors = $&sleep_read_errors"
echo "first_read_errors = $&first_read_errors"
echo "ready_order = $&ready_order"
echo "wake_cycle = $&wake_cycle"
echo "errors = $&errors"
rusage time
rusage tranpoints
.endc
.end
