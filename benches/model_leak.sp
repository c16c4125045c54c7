Fusarow model leakage: block currents in sleep

* one zero-volt source per block and supply, fed through 1 ohm
VVDD vdd_src 0 {vdd}
RVDD vdd_src vdd 1
VVDDA vdda_src 0 {vdda}
RVDDA vdda_src vdda 1
VBENCH vbench 0 {vdd}
VISEQ vdd vdd_seq 0
VIPG vdd vdd_pg 0
VIROW vdd vdd_row 0
VICOL vdd vdd_col 0
VISA vdd vdd_sa 0
VIREP vdd vdd_rep 0
VIREPA vdda vdda_repa 0
VICELL vdda vdda_cell 0

* collapsed periphery supply, where the header's off current is largest
VVDDP vddp 0 0

* sequencer inputs through kit buffers: reset, then sleep, then wake
VRST rst_src 0 PWL(0 0 1n 0 1.1n {vdd})
XINRST rst_n rst_src vbench 0 sg13g2_buf_1
VSLEEP sleep_src 0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
XINSLEEP sleep sleep_src vbench 0 sg13g2_buf_1

* sequencer and the top level's control-line drivers, counted together
XSEQ 0 0 0 0 sleep rst_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pwr_ok row0_s row1_s row2_s row3_s csel_s
+ din0_s din1_s din2_s din3_s din4_s din5_s din6_s din7_s pre_n_s wlen_s rwlen_s wren_s rd_s spd hdr_s
+ clamp_s rclamp iso_s ready vdd_seq 0 sequencer
.include model_drivers.inc
XRDYL readyload ready vbench 0 sg13g2_buf_1

* blocks on their own supply sources
XPG hdr vddp pwr_ok vdd_pg 0 powergate
XROW row0 row1 row2 row3 wlen rwlen clamp rclamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 rwl vddp vdd_row 0 rowdec
XCOL vddp vddp vddp vddp csel rd pre_n wren din0 sat sab vddp vdd_col 0 colio
XSA sat sab sae pre_n iso q vddp vdd_sa 0 senseamp
XQL qload q vbench 0 sg13g2_buf_1
XREP rwl spd pre_n rd sae done rwloff vddp vdda_repa vdd_rep 0 replica

* Set the output latch, since a latch left mid-rail by the operating point draws crowbar current.
.ic v(xsa.qi)={vdd} v(xsa.qbi)=0

* one cell, bitlines at the collapsed precharge level
XCELL vddp vddp 0 vdda_cell 0 bitcell
.ic v(xcell.q)={vdda} v(xcell.qb)=0

.save v(sleep) v(hdr) viseq#branch vipg#branch virow#branch vicol#branch visa#branch virep#branch
.save virepa#branch vicell#branch
.tran 50p 42n 0 1n

.control
run
let supply = @vbench[dc]
let half = 0.5 * supply

* settled currents of the sleep
foreach block seq pg row col sa rep repa cell
  meas tran i_$block avg i(vi$block) from=25n to=39n
end
let i_sequencer_ua = i_seq * 1e6
let i_powergate_ua = i_pg * 1e6
let i_rowdec_ua = i_row * 1e6
let i_colio_ua = i_col * 1e6
let i_senseamp_ua = i_sa * 1e6
let i_replica_ua = (i_rep + i_repa) * 1e6
let i_cell_ua = i_cell * 1e6

* SLEEP falling to the header on; one that never turns on gives about 1e9 ns, not a failed measure
meas tran sleep_fall when v(sleep)=half fall=1 td=39n
let hdr_low_seen = (time gt sleep_fall) * (v(hdr) lt half)
let hdr_fall = minimum(time + (1 - hdr_low_seen))
let t_header_on_ns = (hdr_fall - sleep_fall) * 1e9

echo "i_sequencer_ua = $&i_sequencer_ua"
echo "i_powergate_ua = $&i_powergate_ua"
echo "i_rowdec_ua = $&i_rowdec_ua"
echo "i_colio_ua = $&i_colio_ua"
echo "i_senseamp_ua = $&i_senseamp_ua"
echo "i_replica_ua = $&i_replica_ua"
echo "i_cell_ua = $&i_cell_ua"
echo "t_header_on_ns = $&t_header_on_ns"
rusage time
.endc
.end
