* Fusarow column pair block

.subckt colio BL0 BLB0 BL1 BLB1 CSEL RD PRE_N WREN DIN SAT SAB VDDP VDD VSS

* precharge and equalise, column 0
* 0.5u restores a 20 fF bitline from a full write swing within about 1 ns at ss
XPC0T BL0 PRE_N VDDP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPC0B BLB0 PRE_N VDDP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* equaliser: only removes the residual split, so narrower
XEQ0 BL0 PRE_N BLB0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* precharge and equalise, column 1
XPC1T BL1 PRE_N VDDP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPC1B BLB1 PRE_N VDDP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XEQ1 BL1 PRE_N BLB1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* precharge and equalise, sense amplifier input
* SAT and SAB are only a few fF, so small devices suffice
XPCST SAT PRE_N VDDP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPCSB SAB PRE_N VDDP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XEQS SAT PRE_N SAB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* invert column select
* minimum inverter, drives four gates of the select gates
XCSP CSEL_N CSEL VDDP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XCSN CSEL_N CSEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* decode read select, active low
* NAND2: series nmos doubled to match the pmos pull-up
XRS0P1 RSEL0_N RD VDDP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRS0P2 RSEL0_N CSEL_N VDDP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRS0N1 RSEL0_N RD RS0M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRS0N2 RS0M CSEL_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRS1P1 RSEL1_N RD VDDP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRS1P2 RSEL1_N CSEL VDDP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRS1N1 RSEL1_N RD RS1M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRS1N2 RS1M CSEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* true read selects for the nmos half of the mux
XRS0IP RSEL0 RSEL0_N VDDP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRS0IN RSEL0 RSEL0_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XRS1IP RSEL1 RSEL1_N VDDP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRS1IN RSEL1 RSEL1_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* read mux, transmission gates
* A pmos alone stops following the low bitline near its threshold, which caps the split at
* about 0.6 V and hides the slow speed's larger split, so an nmos carries the low side.
* pmos 0.6u keeps the SAT/SAB time constant well below the WL-to-SAE delay
XR0T BL0 RSEL0_N SAT VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XR0B BLB0 RSEL0_N SAB VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XR1T BL1 RSEL1_N SAT VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XR1B BLB1 RSEL1_N SAB VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* nmos 0.3u: conducts only once the low side is below VDDP minus its threshold
XR0TN BL0 RSEL0 SAT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR0BN BLB0 RSEL0 SAB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1TN BL1 RSEL1 SAT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1BN BLB1 RSEL1 SAB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* invert write enable
XWEP WREN_N WREN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XWEN WREN_N WREN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* decode write select
* NOR2: series pmos 0.6u each to lift two 0.8u mux gates in about 50 ps
XWS0P1 WS0M WREN_N VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XWS0P2 WSEL0 CSEL WS0M VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XWS0N1 WSEL0 WREN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XWS0N2 WSEL0 CSEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XWS1P1 WS1M WREN_N VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XWS1P2 WSEL1 CSEL_N WS1M VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XWS1N1 WSEL1 WREN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XWS1N2 WSEL1 CSEL_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* invert write data
XDIP DIN_N DIN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XDIN DIN_N DIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* drive write data lines
* DL is low for DIN=0 and DLB low for DIN=1; the 1u nmos in series with the
* mux discharges a 20 fF bitline in about 0.2 ns at sf and cold
XDLP DL DIN_N VDDP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XDLN DL DIN_N VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XDBP DLB DIN VDDP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XDBN DLB DIN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1

* write mux
XW0T BL0 WSEL0 DL VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XW0B BLB0 WSEL0 DLB VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XW1T BL1 WSEL1 DL VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XW1B BLB1 WSEL1 DLB VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

.ends colio
