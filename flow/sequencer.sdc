# Sequencer constraints

# Clock
create_clock -name CLK -period 10.0 [get_ports CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs as the benches do
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Load each output with the kit buffer or block that follows it
set_load 0.010 [get_ports PRE_N]
set_load 0.005 [get_ports {WLEN CSEL RD WREN HDR SPD RCLAMP READY}]
set_load 0.004 [get_ports {RWLEN CLAMP ISO}]
set_load 0.003 [get_ports {ROW[*] DIN[*]}]

# Sampled inputs
# Inputs are timed at the pins. They arrive at least 0.8 ns before CLK and hold at least 0.3 ns after it.
set sampled [get_ports {EN WE SPEED A[*] D[*]}]
set_input_delay -clock CLK -max 9.2 $sampled
set_input_delay -clock CLK -min 0.3 $sampled

# Sleep request
# SLEEP is asynchronous, but it must rise 1 ns before an edge that it blocks, through READY and the accept enable.
set_input_delay -clock CLK -max 9.0 [get_ports SLEEP]
set_input_delay -clock CLK -min 0.0 [get_ports SLEEP]

# Reset is asynchronous
# EN stays low while RST_N is low and until READY is high, so every register holds its reset value
# across the release and no capture depends on when RST_N rises.
set_false_path -from [get_ports RST_N]

# Isolation and wake set follow SLEEP only while asleep
# ISO_IN and WAKE_SET carry SLEEP only while AWAKE is low, and EN is then held low until READY rises.
# No capture depends on these paths, and while awake SLEEP still reaches the capture enables through READY.
set_false_path -from [get_ports SLEEP] -through [get_pins {u_iso_done/B u_iso_rwloff/B u_iso_pre/B u_active/B}]

# WLEN releases no reset
# WLEN reaches the reset pins of the address and data registers only through RST_N | WLEN.
# It can move that term only while RST_N is low, when BUSY and so WLEN are held low.
set_false_path -through [get_pins u_wlen/X] -to [all_registers -async_pins]

# Handshake returns are asynchronous
# DONE, RWLOFF and PWR_OK answer the sequencer's own outputs through the replica and the power detector.
# Their order against CLK is set by those blocks and is checked in the transistor benches, not here.
set_false_path -from [get_ports {DONE RWLOFF PWR_OK}]
