* Fusarow sense amplifier and output latch

.subckt senseamp SAT SAB SAE PRE_N ISO Q VDDP VDD VSS

* isolate the inputs at sense
* 1.0u keeps the latch nodes within about 50 ps of the SAT/SAB ramp
XIT SAT SAE ST VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XIB SAB SAE SB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

* precharge and equalise the latch nodes
XPT ST PRE_N VDDP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPB SB PRE_N VDDP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPE ST PRE_N SB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* cross-coupled latch
* input pair 3.0u x 0.2u: 0.6 um2 gives 7.1 mV threshold sigma for the pair
XLNT ST SB TAIL VSS sg13_lv_nmos w=3.0u l=0.2u ng=1
XLNB SB ST TAIL VSS sg13_lv_nmos w=3.0u l=0.2u ng=1
* pmos 1.2u x 0.15u: strong enough to restore the winning node at ss, 7.3 mV
* pair sigma that counts only once the nodes have dropped
XLPT ST SB VDDP VDD sg13_lv_pmos w=1.2u l=0.15u ng=1
XLPB SB ST VDDP VDD sg13_lv_pmos w=1.2u l=0.15u ng=1

* footer
* 3u pulls the tail down ahead of the latch's own regeneration
XF TAIL SAE VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1

* sense the latch nodes
* equal 0.4u devices put the trip point below the common-mode dip at SAE
* rise, so only a falling latch node sets the output latch. Both sides load
* the latch equally
XDTP DT ST VDDP VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XDTN DT ST VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XDBP DB SB VDDP VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XDBN DB SB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* invert isolation on VDD
XINP ISO_N ISO VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XINN ISO_N ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* qualify set and reset
* NAND3 with ISO_N at the foot: ISO high cuts the stack while DT, DB and SAE sit
* mid-rail in sleep, and the output stays high through the pmos on ISO_N.
* Stack nmos 0.6u to match a 0.3u pmos; DB and DT at the top because they arrive last
XSP1 S_N DB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSP2 S_N SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSP3 S_N ISO_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSN1 S_N DB SM1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XSN2 SM1 SAE SM2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XSN3 SM2 ISO_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XRP1 R_N DT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRP2 R_N SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRP3 R_N ISO_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRN1 R_N DT RM1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XRN2 RM1 SAE RM2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XRN3 RM2 ISO_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* set-reset latch
* NAND2 pair; QBI side 0.5u because it also drives the Q driver
XQIP1 QI S_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XQIP2 QI QBI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XQIN1 QI S_N QIM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XQIN2 QIM QBI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XQBP1 QBI R_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XQBP2 QBI QI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XQBN1 QBI R_N QBM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQBN2 QBM QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* drive Q
* 1.12u/0.74u as in the kit's buf_1 output stage, for a buffer input and 20 fF
XQP Q QBI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XQN Q QBI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends senseamp
