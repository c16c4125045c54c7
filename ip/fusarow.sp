* Fusarow SRAM macro top level

.include bitcell.sp
.include array.sp
.include rowdec.sp
.include colio.sp
.include senseamp.sp
.include replica.sp
.include powergate.sp
.include ../build/rtl/sequencer.sp

.subckt fusarow CLK EN WE SPEED SLEEP RST_N A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VDDA VSS

* sequencer, always on
XSEQ CLK EN WE SPEED SLEEP RST_N A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 DONE RWLOFF PWR_OK ROW0_S ROW1_S ROW2_S ROW3_S CSEL_S DIN0_S DIN1_S DIN2_S DIN3_S DIN4_S DIN5_S DIN6_S DIN7_S PRE_N_S WLEN_S RWLEN_S WREN_S RD_S SPD HDR_S CLAMP_S RCLAMP ISO_S READY VDD VSS sequencer

* drivers for the long control lines, kit cells on VDD
* buf_8: about twenty precharge and latch gates per bit
XBPRE_N PRE_N PRE_N_S VDD VSS sg13g2_buf_8
* buf_4: eight predecode NANDs
XBWLEN WLEN WLEN_S VDD VSS sg13g2_buf_4
* buf_2: one predecode NAND
XBRWLEN RWLEN RWLEN_S VDD VSS sg13g2_buf_2
* buf_4: select gates in eight column blocks
XBCSEL CSEL CSEL_S VDD VSS sg13g2_buf_4
* buf_4: read mux gates in eight column blocks
XBRD RD RD_S VDD VSS sg13g2_buf_4
* buf_4: write select in eight column blocks
XBWREN WREN WREN_S VDD VSS sg13g2_buf_4
* buf_4: gate of the 20 um header
XBHDR HDR HDR_S VDD VSS sg13g2_buf_4
* buf_2: sixteen clamp gates
XBCLAMP CLAMP CLAMP_S VDD VSS sg13g2_buf_2
* buf_2: eight output latches
XBISO ISO ISO_S VDD VSS sg13g2_buf_2
* buf_1: row and data lines drive one gate pair per block
XBROW0 ROW0 ROW0_S VDD VSS sg13g2_buf_1
XBROW1 ROW1 ROW1_S VDD VSS sg13g2_buf_1
XBROW2 ROW2 ROW2_S VDD VSS sg13g2_buf_1
XBROW3 ROW3 ROW3_S VDD VSS sg13g2_buf_1
XBDIN0 DIN0 DIN0_S VDD VSS sg13g2_buf_1
XBDIN1 DIN1 DIN1_S VDD VSS sg13g2_buf_1
XBDIN2 DIN2 DIN2_S VDD VSS sg13g2_buf_1
XBDIN3 DIN3 DIN3_S VDD VSS sg13g2_buf_1
XBDIN4 DIN4 DIN4_S VDD VSS sg13g2_buf_1
XBDIN5 DIN5 DIN5_S VDD VSS sg13g2_buf_1
XBDIN6 DIN6 DIN6_S VDD VSS sg13g2_buf_1
XBDIN7 DIN7 DIN7_S VDD VSS sg13g2_buf_1

* power gate
XPG HDR VDDP PWR_OK VDD VSS powergate

* row decoder and clamps
XROW ROW0 ROW1 ROW2 ROW3 WLEN RWLEN CLAMP RCLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP VDD VSS rowdec

* array on its own supply
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS array

* column blocks, bit i on columns 2i and 2i+1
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

* estimated wire loads of the nets outside the drawn array
* replica word line: the extracted word-line wire (20.4 fF) plus the gates of the 26 pass gates
* that a row has beyond the replica's six, so RWL falls no sooner than WL15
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
.ends fusarow
