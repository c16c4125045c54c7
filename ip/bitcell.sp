* Fusarow 6T bitcell

* inverter driving Q from QB, with its pass gate to BL
.subckt halfcell BL WL Q QB VDDA VSS
* pass gate: minimum width; 0.18 um length holds read SNM at ff and 1.08 V
XPG BL WL Q VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
* pull-down: exactly twice the pass-gate width, for read stability
XPD Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* pull-up: long channel so that the pass gate can overpower it at sf and cold
XPU Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.45u ng=1
.ends halfcell

* two halfcells cross-coupled, storage nodes q and qb
.subckt bitcell BL BLB WL VDDA VSS
XL BL WL q qb VDDA VSS halfcell
XR BLB WL qb q VDDA VSS halfcell
.ends bitcell
