* Fusarow row decoder and word-line drivers

* inverter on VDDP, n-well on VDD
.subckt rowdec_inv A Y VDDP VDD VSS wn=0.3u wp=0.6u
XMP Y A VDDP VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
.ends rowdec_inv

* two-input NAND
.subckt rowdec_nand2 A B Y VDDP VDD VSS
* stacked nmos doubled to match a 0.3 um inverter
XMPA Y A VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPB Y B VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNA Y A mid VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB mid B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends rowdec_nand2

* three-input NAND
.subckt rowdec_nand3 A B C Y VDDP VDD VSS
* stack of three at 0.9 um matches a 0.3 um inverter
XMPA Y A VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPB Y B VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPC Y C VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNA Y A upper VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNB upper B lower VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNC lower C VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
.ends rowdec_nand3

* predecoded line: NAND3 then inverter, drives four row NANDs and the wire
.subckt rowdec_pre A B EN P VDDP VDD VSS
XN A B EN PN VDDP VDD VSS rowdec_nand3
XI PN P VDDP VDD VSS rowdec_inv wn=0.5u wp=1.0u
.ends rowdec_pre

* word-line driver: NAND2 then inverter sized for 32 pass gates and 40 um of wire
.subckt rowdec_driver PA PB WL VDDP VDD VSS
XN PA PB WLN VDDP VDD VSS rowdec_nand2
XI WLN WL VDDP VDD VSS rowdec_inv wn=0.6u wp=1.6u
.ends rowdec_driver

.subckt rowdec R0 R1 R2 R3 WLEN RWLEN CLAMP RCLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP VDD VSS

* complement the row address
XI0 R0 R0B VDDP VDD VSS rowdec_inv
XI1 R1 R1B VDDP VDD VSS rowdec_inv
XI2 R2 R2B VDDP VDD VSS rowdec_inv
XI3 R3 R3B VDDP VDD VSS rowdec_inv

* predecode R1 R0, gated by WLEN
XPA0 R1B R0B WLEN PA0 VDDP VDD VSS rowdec_pre
XPA1 R1B R0 WLEN PA1 VDDP VDD VSS rowdec_pre
XPA2 R1 R0B WLEN PA2 VDDP VDD VSS rowdec_pre
XPA3 R1 R0 WLEN PA3 VDDP VDD VSS rowdec_pre

* predecode R3 R2, gated by WLEN
XPB0 R3B R2B WLEN PB0 VDDP VDD VSS rowdec_pre
XPB1 R3B R2 WLEN PB1 VDDP VDD VSS rowdec_pre
XPB2 R3 R2B WLEN PB2 VDDP VDD VSS rowdec_pre
XPB3 R3 R2 WLEN PB3 VDDP VDD VSS rowdec_pre

* estimated wire of the predecode lines, about 30 um along the drivers
CWPA0 PA0 VSS 6f
CWPA1 PA1 VSS 6f
CWPA2 PA2 VSS 6f
CWPA3 PA3 VSS 6f
CWPB0 PB0 VSS 6f
CWPB1 PB1 VSS 6f
CWPB2 PB2 VSS 6f
CWPB3 PB3 VSS 6f

* row drivers, row = 4 * (R3 R2) + (R1 R0)
XD0 PA0 PB0 WL0 VDDP VDD VSS rowdec_driver
XD1 PA1 PB0 WL1 VDDP VDD VSS rowdec_driver
XD2 PA2 PB0 WL2 VDDP VDD VSS rowdec_driver
XD3 PA3 PB0 WL3 VDDP VDD VSS rowdec_driver
XD4 PA0 PB1 WL4 VDDP VDD VSS rowdec_driver
XD5 PA1 PB1 WL5 VDDP VDD VSS rowdec_driver
XD6 PA2 PB1 WL6 VDDP VDD VSS rowdec_driver
XD7 PA3 PB1 WL7 VDDP VDD VSS rowdec_driver
XD8 PA0 PB2 WL8 VDDP VDD VSS rowdec_driver
XD9 PA1 PB2 WL9 VDDP VDD VSS rowdec_driver
XD10 PA2 PB2 WL10 VDDP VDD VSS rowdec_driver
XD11 PA3 PB2 WL11 VDDP VDD VSS rowdec_driver
XD12 PA0 PB3 WL12 VDDP VDD VSS rowdec_driver
XD13 PA1 PB3 WL13 VDDP VDD VSS rowdec_driver
XD14 PA2 PB3 WL14 VDDP VDD VSS rowdec_driver
XD15 PA3 PB3 WL15 VDDP VDD VSS rowdec_driver

* replica word line through the same two stages, so RWL tracks a row
XPR VDDP VDDP RWLEN PR VDDP VDD VSS rowdec_pre
XDR PR VDDP RWL VDDP VDD VSS rowdec_driver

* always-on clamps, gates on VDD, hold every word line low while VDDP is down
* 0.3 um holds a floating line against the cells' coupling and adds little load when off
XC0 WL0 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC1 WL1 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC2 WL2 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC3 WL3 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC4 WL4 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC5 WL5 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC6 WL6 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC7 WL7 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC8 WL8 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC9 WL9 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC10 WL10 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC11 WL11 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC12 WL12 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC13 WL13 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC14 WL14 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC15 WL15 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCR RWL RCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends rowdec
