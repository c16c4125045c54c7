* Fusarow macro on its bench

* supplies through 1 ohm, bench buffers on their own rail
VBENCH vbench 0 {vdd}
VVDD vdd_src 0 {vdd}
RVDD vdd_src vdd 1
VVDDA vdda_src 0 {vdda}
RVDDA vdda_src vdda 1
RVSS vss 0 1

* inputs through kit buffers
XINCLK clk clk_src vbench 0 sg13g2_buf_1
XINEN en en_src vbench 0 sg13g2_buf_1
XINWE we we_src vbench 0 sg13g2_buf_1
XINSPEED speed speed_src vbench 0 sg13g2_buf_1
XINSLEEP sleep sleep_src vbench 0 sg13g2_buf_1
XINRST_N rst_n rst_n_src vbench 0 sg13g2_buf_1
XINA0 a0 a0_src vbench 0 sg13g2_buf_1
XINA1 a1 a1_src vbench 0 sg13g2_buf_1
XINA2 a2 a2_src vbench 0 sg13g2_buf_1
XINA3 a3 a3_src vbench 0 sg13g2_buf_1
XINA4 a4 a4_src vbench 0 sg13g2_buf_1
XIND0 d0 d0_src vbench 0 sg13g2_buf_1
XIND1 d1 d1_src vbench 0 sg13g2_buf_1
XIND2 d2 d2_src vbench 0 sg13g2_buf_1
XIND3 d3 d3_src vbench 0 sg13g2_buf_1
XIND4 d4 d4_src vbench 0 sg13g2_buf_1
XIND5 d5 d5_src vbench 0 sg13g2_buf_1
XIND6 d6 d6_src vbench 0 sg13g2_buf_1
XIND7 d7 d7_src vbench 0 sg13g2_buf_1

* macro
XDUT clk en we speed sleep rst_n a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 ready vdd vdda vss fusarow

* Q and READY loads: a kit buffer input, and 20 fF on each Q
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
XRDYL readyload ready vbench 0 sg13g2_buf_1
