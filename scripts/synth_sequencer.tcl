# Sequencer synthesis on sg13g2_stdcell

yosys -import

set root    [file normalize [file dirname [info script]]/..]
set out     [file normalize $::env(SEQUENCER_OUT)]
set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Keep clock gates, tristates, delay gates and filler out of the mapping
set avoid {sg13g2_lgcp_* sg13g2_slgcp_* sg13g2_sdf* sg13g2_ebufn_* sg13g2_einvn_* sg13g2_dlygate* sg13g2_sighold sg13g2_antennanp sg13g2_dfrbp_*}
set dont_use {}
foreach pattern $avoid { lappend dont_use -dont_use $pattern }

# Read the kit cells and the RTL
read_liberty -lib $liberty
read_slang $root/rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer

# Synthesise and map
synth -top sequencer -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Replace constants and port-to-port wires by cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Check and write
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/sequencer.v
