* Fusarow periphery on the far row and the far bit's two columns
* wire_loads.inc is not under benches/. scripts/model_bench.py writes it into the run folder
* from the extracted array, with the wire load of every array line.

.include model_top_path.inc
.include macro.inc
.include pins.inc

* partial array in the checkerboard, with the extracted wire loads
.subckt array_path BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS
.include model_array_path.inc
.include wire_loads.inc
.ends array_path

* discharge switch on VDDP while the header is off
VDIS discharge 0 PWL(0 0 6n 0 6.1n 1 9n 1 9.1n 0)
SDIS xdut.vddp 0 discharge 0 swdischarge
.model swdischarge sw vt=0.5 vh=0.1 ron=100 roff=1e12
