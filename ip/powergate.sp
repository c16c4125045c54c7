* Fusarow periphery power gate

.subckt powergate HDR VDDP PWR_OK VDD VSS

* header: 20 um charges VDDP in a few ns and leaks under 0.1 uA at ff, hot
XHDR VDDP HDR VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10

* decoupling on VDDP: two MIM plates of about 0.5 pF each
XDC1 VDDP VSS cap_cmim w=18u l=18u
XDC2 VDDP VSS cap_cmim w=18u l=18u

* decoupling on VDD beside the header, for the sequencer's and drivers' switching current
XDCV VDD VSS cap_cmim w=15u l=15u

* enable: detector runs only while the header is on
XENP ENB HDR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XENN ENB HDR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* Schmitt trigger on VDDP; long devices keep its crowbar current small during the ramp
XSP1 PMID VDDP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XSP2 SENSE VDDP PMID VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XSN2 SENSE VDDP NMID VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XSN1 NMID VDDP FOOT VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
* hysteresis feedback devices
XFBN NMID SENSE VDD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XFBP PMID SENSE VSS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* footer cuts the stack while the header is off, since VDDP then sits mid-rail
XFOOT FOOT ENB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* holds SENSE high, so PWR_OK low, while disabled
XHOLD SENSE ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* output buffer on VDD
XOP PWR_OK SENSE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XON PWR_OK SENSE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends powergate
