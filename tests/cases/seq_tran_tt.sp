* Sequencer transistor view: reset, wake-up and one read at tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include sequencer.sp
.option method=gear reltol=1e-4
.temp 27
.param vdd=1.2

* Supply ramp from 0 V
* The latches and the DONE stand-in have no unique operating point, so the run starts from 0 V with uic.
VDD vdd 0 pwl(0 0 1n {vdd})
VSS vss 0 0

* Sources into kit buffers
.subckt drive in out vdd vss
Xbuf out in vdd vss sg13g2_buf_1
.ends

Vclk   src_clk   0 pwl(0 0 20n 0 20.1n {vdd} 23n {vdd} 23.1n 0)
Ven    src_en    0 pwl(0 0 18.9n 0 19n {vdd} 21n {vdd} 21.1n 0)
Vrst   src_rst   0 pwl(0 0 5n 0 5.1n {vdd})
Vhigh  src_high  0 {vdd}
Vlow   src_low   0 0
Xclk   src_clk  CLK   vdd vss drive
Xen    src_en   EN    vdd vss drive
Xrst   src_rst  RST_N vdd vss drive
Xhigh  src_high HIGH  vdd vss drive
Xlow   src_low  LOW   vdd vss drive

* Replica stand-in
Xrwl1  rwl_mid  RWLEN    vdd vss sg13g2_dlygate4sd3_1
Xrwl2  rwl      rwl_mid  vdd vss sg13g2_dlygate4sd3_1
Xoff   RWLOFF   rwl      vdd vss sg13g2_inv_1
Xfire1 fire1    rwl      vdd vss sg13g2_dlygate4sd3_1
Xfire2 fire2    fire1    vdd vss sg13g2_dlygate4sd3_1
Xfire3 fired    fire2    vdd vss sg13g2_dlygate4sd3_1
Xpre   pre_late PRE_N    vdd vss sg13g2_dlygate4sd1_1
Xdone  done_n   fired DONE pre_late vdd vss sg13g2_o21ai_1
Xdinv  DONE     done_n   vdd vss sg13g2_inv_1

* Power gate stand-in
Xhdr1  hdr1     HDR      vdd vss sg13g2_dlygate4sd3_1
Xhdr2  hdr2     hdr1     vdd vss sg13g2_dlygate4sd3_1
Xpwr   PWR_OK   hdr2     vdd vss sg13g2_inv_1

* Sequencer reading A = 10101
Xdut CLK EN LOW LOW LOW RST_N HIGH LOW HIGH LOW HIGH LOW LOW LOW LOW LOW LOW LOW LOW DONE RWLOFF PWR_OK
+ ROW0 ROW1 ROW2 ROW3 CSEL DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 PRE_N WLEN RWLEN WREN RD SPD
+ HDR CLAMP RCLAMP ISO READY vdd vss sequencer

* Loads
Cwlen  WLEN  0 20f
Cpre   PRE_N 0 50f
Crwlen RWLEN 0 10f
Crd    RD    0 20f

.control
set num_threads=1
save CLK RST_N READY PRE_N WLEN RD WREN CLAMP ISO RCLAMP HDR ROW0 ROW1 ROW2 ROW3 CSEL
tran 10p 35n uic

* Measure the wake-up and the read
meas tran t_ready when v(READY)=0.6 rise=1
meas tran t_clk when v(CLK)=0.6 rise=1
meas tran t_pre_up when v(PRE_N)=0.6 rise=LAST
meas tran t_wlen_up when v(WLEN)=0.6 rise=1
meas tran t_wlen_down when v(WLEN)=0.6 fall=1
meas tran t_pre_down when v(PRE_N)=0.6 fall=LAST
meas tran row0 find v(ROW0) at=22n
meas tran row1 find v(ROW1) at=22n
meas tran row2 find v(ROW2) at=22n
meas tran row3 find v(ROW3) at=22n
meas tran csel find v(CSEL) at=22n
meas tran rd_mid find v(RD) at=22n
meas tran wren_max max v(WREN) from=19n to=35n
meas tran clamp_end find v(CLAMP) at=30n
meas tran iso_end find v(ISO) at=30n
meas tran rclamp_end find v(RCLAMP) at=30n
let ready_after_reset_ns = (t_ready - 5.05e-9) * 1e9
let clk_to_pre_n_ns = (t_pre_up - t_clk) * 1e9
let clk_to_wlen_ns = (t_wlen_up - t_clk) * 1e9
let wlen_down_to_pre_n_down_ns = (t_pre_down - t_wlen_down) * 1e9
echo "ready_after_reset_ns = $&ready_after_reset_ns"
echo "clk_to_pre_n_ns = $&clk_to_pre_n_ns"
echo "clk_to_wlen_ns = $&clk_to_wlen_ns"
echo "wlen_down_to_pre_n_down_ns = $&wlen_down_to_pre_n_down_ns"
.endc
.end
