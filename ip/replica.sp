* Fusarow replica bitline timing

* inverter on VDDP, n-well on VDD
.subckt replica_inv A Y VDDP VDD VSS wn=0.3u wp=0.6u lp=0.13u
XMP Y A VDDP VDD sg13_lv_pmos w={wp} l={lp} ng=1
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
.ends replica_inv

* two-input NAND
.subckt replica_nand2 A B Y VDDP VDD VSS
XMPA Y A VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPB Y B VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNA Y A mid VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB mid B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends replica_nand2

* eight dummy pass gates, source and drain on VSS
* Their gate charge follows the word line's own load over process and temperature, where a
* plain capacitor did not.
.subckt replica_load G VSS
XM0 VSS G VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XM1 VSS G VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XM2 VSS G VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XM3 VSS G VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XM4 VSS G VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XM5 VSS G VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XM6 VSS G VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XM7 VSS G VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
.ends replica_load

* replica column: a bitline with an array column's load, discharged by six cells
* sense enable gate: SAEN = not(RWL and (D1 and A1 or D2 and A2)), detectors nearest the output
.subckt replica_saen D1 A1 D2 A2 RWL SAEN VDDP VDD VSS
* three-high stacks at 1.2 um keep the pull-down near a 0.4 um inverter
XN1 SAEN D1 M1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN2 M1 A1 BOT VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN3 SAEN D2 M2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN4 M2 A2 BOT VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN5 BOT RWL VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
* pull-up is the dual network; sized for a slow fall only, since SAE falls with RWL
XP5 SAEN RWL VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP1 SAEN D1 U1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XP2 SAEN A1 U1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XP3 U1 D2 VDDP VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XP4 U1 A2 VDDP VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends replica_saen

.subckt replica_section RWLS PRE_N RBL DET VDDP VDDA VDD VSS
* precharge matches the column precharge
XPRE RBL PRE_N VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* discharging cells: halfcells with QB tied high, so their pull-down holds q low
XA0 RBL RWLS qa0 VDDA VDDA VSS halfcell
XA1 RBL RWLS qa1 VDDA VDDA VSS halfcell
XA2 RBL RWLS qa2 VDDA VDDA VSS halfcell
XA3 RBL RWLS qa3 VDDA VDDA VSS halfcell
XA4 RBL RWLS qa4 VDDA VDDA VSS halfcell
XA5 RBL RWLS qa5 VDDA VDDA VSS halfcell

* idle cells complete the sixteen junctions of a column
XD6 RBL VSS qd6 VDDA VDDA VSS halfcell
XD7 RBL VSS qd7 VDDA VDDA VSS halfcell
XD8 RBL VSS qd8 VDDA VDDA VSS halfcell
XD9 RBL VSS qd9 VDDA VDDA VSS halfcell
XD10 RBL VSS qd10 VDDA VDDA VSS halfcell
XD11 RBL VSS qd11 VDDA VDDA VSS halfcell
XD12 RBL VSS qd12 VDDA VDDA VSS halfcell
XD13 RBL VSS qd13 VDDA VDDA VSS halfcell
XD14 RBL VSS qd14 VDDA VDDA VSS halfcell
XD15 RBL VSS qd15 VDDA VDDA VSS halfcell

* extracted wire of an array bitline (16.3 fF) plus about 3 fF of column-block junctions
CW RBL VSS 19f

* detector: plain inverter, trips near half VDDP
XDET RBL DET VDDP VDD VSS replica_inv wn=0.3u wp=0.6u
.ends replica_section

.subckt replica RWL SPD PRE_N RD SAE DONE RWLOFF VDDP VDDA VDD VSS

* section one, timed from RWL
XS1 RWL PRE_N RBL1 DET1 VDDP VDDA VDD VSS replica_section

* section two, slow speed only
XSB SPD SPDB VDDP VDD VSS replica_inv

* start section two through two stages, as the SAE path has two
XN2 DET1 SPD RWL2N VDDP VDD VSS replica_nand2
XI2 RWL2N RWL2 VDDP VDD VSS replica_inv wn=1.0u wp=2.4u
* 128 dummy pass-gate gates set the slow WL-to-SAE delay to twice the fast one on the extracted array
XL0 RWL2 VSS replica_load
XL1 RWL2 VSS replica_load
XL2 RWL2 VSS replica_load
XL3 RWL2 VSS replica_load
XL4 RWL2 VSS replica_load
XL5 RWL2 VSS replica_load
XL6 RWL2 VSS replica_load
XL7 RWL2 VSS replica_load
XL8 RWL2 VSS replica_load
XL9 RWL2 VSS replica_load
XL10 RWL2 VSS replica_load
XL11 RWL2 VSS replica_load
XL12 RWL2 VSS replica_load
XL13 RWL2 VSS replica_load
XL14 RWL2 VSS replica_load
XL15 RWL2 VSS replica_load
XS2 RWL2 PRE_N RBL2 DET2 VDDP VDDA VDD VSS replica_section

* arm the detector of the selected speed on reads only; static during an access
XA1 RD SPDB ARM1N VDDP VDD VSS replica_nand2
XA1I ARM1N ARM1 VDDP VDD VSS replica_inv
XA2 RD SPD ARM2N VDDP VDD VSS replica_nand2
XA2I ARM2N ARM2 VDDP VDD VSS replica_inv

* sense enable while RWL is high, so SAE falls with RWL
XSN DET1 ARM1 DET2 ARM2 RWL SAEN VDDP VDD VSS replica_saen
* drives eight latch footers, sixteen isolation gates and about 100 um of wire
XSI SAEN SAE VDDP VDD VSS replica_inv wn=1.0u wp=2.4u

* completion on every access, from the detector of the selected speed
XF1 DET1 SPDB FASTN VDDP VDD VSS replica_nand2
XF2 DET2 SPD SLOWN VDDP VDD VSS replica_nand2
XF3 FASTN SLOWN FIRED VDDP VDD VSS replica_nand2
XDN FIRED DONEN VDDP VDD VSS replica_inv
XDI DONEN DONE VDDP VDD VSS replica_inv

* RWL off: nmos-heavy inverter reports only a well discharged word line
XOFF RWL RWLOFF VDDP VDD VSS replica_inv wn=0.6u wp=0.3u lp=0.26u
.ends replica
