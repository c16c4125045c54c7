Fusarow power gate charging the periphery from 0 V

* VDDP side of the macro
* The load is the macro's own VDDP side as ip/fusarow.sp places it: the row decoder, eight column
* blocks, eight sense amplifiers, the replica, the array whose bitlines the idle precharge charges,
* and the estimated wire loads of those nets (CVDDP among them). The control lines are parked as the
* sequencer leaves them while asleep and waking, each through its driver on VDD as in the macro.
.subckt periphery WAKE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VDDA VSS

* header enable as the sequencer makes it, then its driver
XNHDR HDR_S WAKE VSS VSS VDD VSS sg13g2_nor3_1
XBHDR HDR HDR_S VDD VSS sg13g2_buf_4

* parked drivers: precharge on, word lines clamped, outputs isolated
XBPRE_N PRE_N VSS VDD VSS sg13g2_buf_8
XBWLEN WLEN VSS VDD VSS sg13g2_buf_4
XBRWLEN RWLEN VSS VDD VSS sg13g2_buf_2
XBCSEL CSEL VSS VDD VSS sg13g2_buf_4
XBRD RD VSS VDD VSS sg13g2_buf_4
XBWREN WREN VSS VDD VSS sg13g2_buf_4
XBCLAMP CLAMP VDD VDD VSS sg13g2_buf_2
XBISO ISO VDD VDD VSS sg13g2_buf_2
XBROW0 ROW0 VSS VDD VSS sg13g2_buf_1
XBROW1 ROW1 VSS VDD VSS sg13g2_buf_1
XBROW2 ROW2 VSS VDD VSS sg13g2_buf_1
XBROW3 ROW3 VSS VDD VSS sg13g2_buf_1
XBDIN0 DIN0 VSS VDD VSS sg13g2_buf_1
XBDIN1 DIN1 VSS VDD VSS sg13g2_buf_1
XBDIN2 DIN2 VSS VDD VSS sg13g2_buf_1
XBDIN3 DIN3 VSS VDD VSS sg13g2_buf_1
XBDIN4 DIN4 VSS VDD VSS sg13g2_buf_1
XBDIN5 DIN5 VSS VDD VSS sg13g2_buf_1
XBDIN6 DIN6 VSS VDD VSS sg13g2_buf_1
XBDIN7 DIN7 VSS VDD VSS sg13g2_buf_1

* RCLAMP and SPD come straight from sequencer gates
XBRCLAMP RCLAMP VDD VDD VSS sg13g2_buf_1
XBSPD SPD VSS VDD VSS sg13g2_buf_1

* power gate
XPG HDR VDDP PWR_OK VDD VSS powergate

* row decoder and clamps
XROW ROW0 ROW1 ROW2 ROW3 WLEN RWLEN CLAMP RCLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP VDD VSS rowdec

* array
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS array

* column blocks
XCOL0 BL0 BLB0 BL1 BLB1 CSEL RD PRE_N WREN DIN0 SAT0 SAB0 VDDP VDD VSS colio
XCOL1 BL2 BLB2 BL3 BLB3 CSEL RD PRE_N WREN DIN1 SAT1 SAB1 VDDP VDD VSS colio
XCOL2 BL4 BLB4 BL5 BLB5 CSEL RD PRE_N WREN DIN2 SAT2 SAB2 VDDP VDD VSS colio
XCOL3 BL6 BLB6 BL7 BLB7 CSEL RD PRE_N WREN DIN3 SAT3 SAB3 VDDP VDD VSS colio
XCOL4 BL8 BLB8 BL9 BLB9 CSEL RD PRE_N WREN DIN4 SAT4 SAB4 VDDP VDD VSS colio
XCOL5 BL10 BLB10 BL11 BLB11 CSEL RD PRE_N WREN DIN5 SAT5 SAB5 VDDP VDD VSS colio
XCOL6 BL12 BLB12 BL13 BLB13 CSEL RD PRE_N WREN DIN6 SAT6 SAB6 VDDP VDD VSS colio
XCOL7 BL14 BLB14 BL15 BLB15 CSEL RD PRE_N WREN DIN7 SAT7 SAB7 VDDP VDD VSS colio

* sense amplifiers and output latches
XSA0 SAT0 SAB0 SAE PRE_N ISO Q0 VDDP VDD VSS senseamp
XSA1 SAT1 SAB1 SAE PRE_N ISO Q1 VDDP VDD VSS senseamp
XSA2 SAT2 SAB2 SAE PRE_N ISO Q2 VDDP VDD VSS senseamp
XSA3 SAT3 SAB3 SAE PRE_N ISO Q3 VDDP VDD VSS senseamp
XSA4 SAT4 SAB4 SAE PRE_N ISO Q4 VDDP VDD VSS senseamp
XSA5 SAT5 SAB5 SAE PRE_N ISO Q5 VDDP VDD VSS senseamp
XSA6 SAT6 SAB6 SAE PRE_N ISO Q6 VDDP VDD VSS senseamp
XSA7 SAT7 SAB7 SAE PRE_N ISO Q7 VDDP VDD VSS senseamp

* replica timing
XREP RWL SPD PRE_N RD SAE DONE RWLOFF VDDP VDDA VDD VSS replica

* sequencer gates on PWR_OK, DONE and RWLOFF, other inputs as while waking
XSOK ok_n VSS PWR_OK VDD VDD VSS sg13g2_nand3b_1
XSDONE done_i DONE VSS VDD VSS sg13g2_and2_1
XSPRE rwloff_pre RWLOFF RCLAMP VSS VDD VSS sg13g2_or3_1
XSRWLOFF rwloff_i RWLOFF RCLAMP VDD VSS sg13g2_or2_1

* estimated wire loads, as in the macro
CRWL RWL VSS 28f
CSAE SAE VSS 20f
CPRE_N PRE_N VSS 20f
CCSEL CSEL VSS 20f
CRD RD VSS 20f
CWREN WREN VSS 20f
CWLEN WLEN VSS 10f
CRWLEN RWLEN VSS 5f
CROW0 ROW0 VSS 10f
CROW1 ROW1 VSS 10f
CROW2 ROW2 VSS 10f
CROW3 ROW3 VSS 10f
CDIN0 DIN0 VSS 5f
CSAT0 SAT0 VSS 2f
CSAB0 SAB0 VSS 2f
CDIN1 DIN1 VSS 5f
CSAT1 SAT1 VSS 2f
CSAB1 SAB1 VSS 2f
CDIN2 DIN2 VSS 5f
CSAT2 SAT2 VSS 2f
CSAB2 SAB2 VSS 2f
CDIN3 DIN3 VSS 5f
CSAT3 SAT3 VSS 2f
CSAB3 SAB3 VSS 2f
CDIN4 DIN4 VSS 5f
CSAT4 SAT4 VSS 2f
CSAB4 SAB4 VSS 2f
CDIN5 DIN5 VSS 5f
CSAT5 SAT5 VSS 2f
CSAB5 SAB5 VSS 2f
CDIN6 DIN6 VSS 5f
CSAT6 SAT6 VSS 2f
CSAB6 SAB6 VSS 2f
CDIN7 DIN7 VSS 5f
CSAT7 SAT7 VSS 2f
CSAB7 SAB7 VSS 2f
CCLAMP CLAMP VSS 10f
CHDR HDR VSS 5f
CVDDP VDDP VSS 100f
CDONE DONE VSS 5f
CRWLOFF RWLOFF VSS 5f
.ends periphery

* supplies through 1 ohm, bench loads on their own rail
VBENCH vbench 0 {vdd}
VVDD vdd_src 0 {vdd}
RVDD vdd_src vdd 1
VVDDA vdda_src 0 {vdda}
RVDDA vdda_src vdda 1
VVSS vss 0 0

* wake-up term of the sequencer's header gate, rising at 1 ns
VWAKE wake 0 PWL(0 0 1n 0 1.1n {vdd})

XDUT wake q0 q1 q2 q3 q4 q5 q6 q7 vdd vdda vss periphery

* Q loads as on the macro bench
XQL0 qload0 q0 vbench 0 sg13g2_buf_1
XQL1 qload1 q1 vbench 0 sg13g2_buf_1
XQL2 qload2 q2 vbench 0 sg13g2_buf_1
XQL3 qload3 q3 vbench 0 sg13g2_buf_1
XQL4 qload4 q4 vbench 0 sg13g2_buf_1
XQL5 qload5 q5 vbench 0 sg13g2_buf_1
XQL6 qload6 q6 vbench 0 sg13g2_buf_1
XQL7 qload7 q7 vbench 0 sg13g2_buf_1
CQ0 q0 0 20f
CQ1 q1 0 20f
CQ2 q2 0 20f
CQ3 q3 0 20f
CQ4 q4 0 20f
CQ5 q5 0 20f
CQ6 q6 0 20f
CQ7 q7 0 20f

* array holds the checkerboard
.param checker=1
.include array_contents.inc

* collapsed VDDP, bitlines and replica bitlines
* Only leakage reaches the bitlines while the header is off, so they are set to 0 V with VDDP,
* as after a long collapse. HDR is high at the operating point and holds VDDP there until the edge.
.ic v(xdut.vddp)=0
.ic v(xdut.bl0)=0 v(xdut.bl1)=0 v(xdut.bl2)=0 v(xdut.bl3)=0 v(xdut.bl4)=0 v(xdut.bl5)=0
.ic v(xdut.bl6)=0 v(xdut.bl7)=0 v(xdut.bl8)=0 v(xdut.bl9)=0 v(xdut.bl10)=0 v(xdut.bl11)=0
.ic v(xdut.bl12)=0 v(xdut.bl13)=0 v(xdut.bl14)=0 v(xdut.bl15)=0
.ic v(xdut.blb0)=0 v(xdut.blb1)=0 v(xdut.blb2)=0 v(xdut.blb3)=0 v(xdut.blb4)=0 v(xdut.blb5)=0
.ic v(xdut.blb6)=0 v(xdut.blb7)=0 v(xdut.blb8)=0 v(xdut.blb9)=0 v(xdut.blb10)=0 v(xdut.blb11)=0
.ic v(xdut.blb12)=0 v(xdut.blb13)=0 v(xdut.blb14)=0 v(xdut.blb15)=0
.ic v(xdut.sat0)=0 v(xdut.sab0)=0 v(xdut.sat1)=0 v(xdut.sab1)=0 v(xdut.sat2)=0 v(xdut.sab2)=0
.ic v(xdut.sat3)=0 v(xdut.sab3)=0 v(xdut.sat4)=0 v(xdut.sab4)=0 v(xdut.sat5)=0 v(xdut.sab5)=0
.ic v(xdut.sat6)=0 v(xdut.sab6)=0 v(xdut.sat7)=0 v(xdut.sab7)=0
.ic v(xdut.xrep.rbl1)=0 v(xdut.xrep.rbl2)=0

.save v(vdd_src) v(xdut.hdr) v(xdut.vddp) i(vvdd) @n.xdut.xpg.xhdr.nsg13_lv_pmos[ids]
.tran 10p 8n 0 50p

.control
set num_threads=1
run

* find the HDR edge, the 90 % point and the peak supply current
* Each figure starts at a failing value, which a failed measure keeps.
let supply = v(vdd_src)[0]
let half = supply / 2
let target = 0.9 * supply
let hdr_fall = -1
let vddp_up = 1
let inrush = 1
meas tran hdr_fall when v(xdut.hdr)=$&half fall=1
meas tran vddp_up when v(xdut.vddp)=$&target rise=1
let supply_current = -i(vvdd)
meas tran inrush max supply_current from=0 to=8n

* divide the charge through the header's channel by the final VDDP
* The probe names the header as the schematic does. An extracted power gate renumbers its
* devices, and the run then stops here.
let header_charge = integ(@n.xdut.xpg.xhdr.nsg13_lv_pmos[ids])
let last = length(time) - 1
let vddp_final = v(xdut.vddp)[last]
let vddp_load_pf = header_charge[last] / vddp_final * 1e12

* report
let inrush_ma = inrush * 1e3
let vddp_ramp_ns = (vddp_up - hdr_fall) * 1e9
echo "inrush_ma = $&inrush_ma"
echo "vddp_ramp_ns = $&vddp_ramp_ns"
echo "vddp_load_pf = $&vddp_load_pf"
echo "vddp_final_v = $&vddp_final"
rusage time
.endc
.end
