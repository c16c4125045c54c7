* Fusarow column path bench

* supplies
* VDDP comes straight from the VDD pin here; the header is tested elsewhere
Vvdd vdd_pin 0 {vdd}
Rvdd vdd_pin VDD 1
Vvddp vddp_pin 0 {vdd}
Rvddp vddp_pin VDDP 1
Vvdda vdda_pin 0 {vdda}
Rvdda vdda_pin VDDA 1
Vvss VSS 0 0

* sequencer outputs through kit buffers
Vpre pre_src 0 PWL(0 0 1.5n 0 1.6n {vdd} 3.5n {vdd} 3.6n 0 5n 0
+ 5.1n {vdd} 7n {vdd} 7.1n 0 8.5n 0 8.6n {vdd} 10.5n {vdd}
+ 10.6n 0 12n 0 12.1n {vdd} 14n {vdd} 14.1n 0 15.5n 0
+ 15.6n {vdd} 17.5n {vdd} 17.6n 0 19n 0 19.1n {vdd} 21n {vdd}
+ 21.1n 0 22.5n 0 22.6n {vdd} 24.5n {vdd} 24.6n 0 26n 0
+ 26.1n {vdd} 28n {vdd} 28.1n 0 29.5n 0 29.6n {vdd} 31.5n {vdd}
+ 31.6n 0 33n 0 33.1n {vdd} 35n {vdd} 35.1n 0 36.5n 0
+ 36.6n {vdd} 38.5n {vdd} 38.6n 0 40n 0 40.1n {vdd} 42n {vdd}
+ 42.1n 0)
XBPRE PRE_N pre_src VDD VSS sg13g2_buf_1
Vrd rd_src 0 PWL(0 0 15.5n 0 15.6n {vdd} 17.5n {vdd} 17.6n 0 19n 0
+ 19.1n {vdd} 21n {vdd} 21.1n 0 22.5n 0 22.6n {vdd} 24.5n {vdd}
+ 24.6n 0 26n 0 26.1n {vdd} 28n {vdd} 28.1n 0 33n 0
+ 33.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 42n {vdd}
+ 42.1n 0)
XBRD RD rd_src VDD VSS sg13g2_buf_1
Vwren wren_src 0 PWL(0 0 1.6n 0 1.7n {vdd} 2.6n {vdd} 2.7n 0 5.1n 0
+ 5.2n {vdd} 6.1n {vdd} 6.2n 0 8.6n 0 8.7n {vdd} 9.6n {vdd}
+ 9.7n 0 12.1n 0 12.2n {vdd} 13.1n {vdd} 13.2n 0 29.6n 0
+ 29.7n {vdd} 30.6n {vdd} 30.7n 0 36.6n 0 36.7n {vdd} 37.6n {vdd}
+ 37.7n 0)
XBWREN WREN wren_src VDD VSS sg13g2_buf_1
Vcsel csel_src 0 PWL(0 0 4.6n 0 4.7n {vdd} 8.1n {vdd} 8.2n 0 11.6n 0
+ 11.7n {vdd} 15.1n {vdd} 15.2n 0 18.6n 0 18.7n {vdd} 25.6n {vdd}
+ 25.7n 0)
XBCSEL CSEL csel_src VDD VSS sg13g2_buf_1
Vdin din_src 0 PWL(0 {vdd} 4.6n {vdd} 4.7n 0 11.6n 0 11.7n {vdd} 36.1n {vdd}
+ 36.2n 0)
XBDIN DIN din_src VDD VSS sg13g2_buf_1
Viso iso_src 0 0
XBISO ISO iso_src VDD VSS sg13g2_buf_1

* word-line drivers on VDDP, stand-ins for the row decoder
Vwl0 wl0_src 0 PWL(0 0 1.8n 0 1.9n {vdd} 2.6n {vdd} 2.7n 0 5.3n 0
+ 5.4n {vdd} 6.1n {vdd} 6.2n 0 15.8n 0 15.9n {vdd} 16.6n {vdd}
+ 16.7n 0 19.3n 0 19.4n {vdd} 20.1n {vdd} 20.2n 0 36.8n 0
+ 36.9n {vdd} 37.6n {vdd} 37.7n 0 40.3n 0 40.4n {vdd} 41.1n {vdd}
+ 41.2n 0)
XBWL0 WL0 wl0_src VDDP VSS sg13g2_buf_4
Vwl15 wl15_src 0 PWL(0 0 8.8n 0 8.9n {vdd} 9.6n {vdd} 9.7n 0 12.3n 0
+ 12.4n {vdd} 13.1n {vdd} 13.2n 0 22.8n 0 22.9n {vdd} 23.6n {vdd}
+ 23.7n 0 26.3n 0 26.4n {vdd} 27.1n {vdd} 27.2n 0 29.8n 0
+ 29.9n {vdd} 30.6n {vdd} 30.7n 0 33.3n 0 33.4n {vdd} 34.1n {vdd}
+ 34.2n 0)
XBWL15 WL15 wl15_src VDDP VSS sg13g2_buf_4

* sense enable
* Fire SAE only 0.13 ns after the word-line source, earlier than the replica
* would, so that the split at SAE is about 100 mV at ss
Vsae sae_src 0 PWL(0 0 15.93n 0 16.03n {vdd} 16.33n {vdd} 16.43n 0 19.43n 0
+ 19.53n {vdd} 19.83n {vdd} 19.93n 0 22.93n 0 23.03n {vdd} 23.33n {vdd}
+ 23.43n 0 26.43n 0 26.53n {vdd} 26.83n {vdd} 26.93n 0 33.43n 0
+ 33.53n {vdd} 33.83n {vdd} 33.93n 0 40.43n 0 40.53n {vdd} 40.83n {vdd}
+ 40.93n 0)
XBSAE SAE sae_src VDDP VSS sg13g2_buf_2

* wire and fan-out loads
* 15 fF of wire plus 16 cells' junctions gives about 20 fF per bitline
CBL0 BL0 VSS 15f
CBLB0 BLB0 VSS 15f
CBL1 BL1 VSS 15f
CBLB1 BLB1 VSS 15f
* word line: wire and the 28 pass gates of the other 14 columns
CWL0 WL0 VSS 15f
CWL15 WL15 VSS 15f
* sense enable: wire and the other seven sense amplifiers
CSAE SAE VSS 15f
CSAT SAT VSS 2f
CSAB SAB VSS 2f

* column path under test
XCOL BL0 BLB0 BL1 BLB1 CSEL RD PRE_N WREN DIN SAT SAB VDDP VDD VSS colio
XSA SAT SAB SAE PRE_N ISO Q VDDP VDD VSS senseamp

* Q pin load
XBQ q_load Q VDD VSS sg13g2_buf_1
CQ Q VSS 20f

* two columns of 16 cells; rows 0 and 15 are accessed, the rest are held off
* column 0
XR0C0 BL0 BLB0 WL0 VDDA VSS bitcell
XR1C0 BL0 BLB0 VSS VDDA VSS bitcell
XR2C0 BL0 BLB0 VSS VDDA VSS bitcell
XR3C0 BL0 BLB0 VSS VDDA VSS bitcell
XR4C0 BL0 BLB0 VSS VDDA VSS bitcell
XR5C0 BL0 BLB0 VSS VDDA VSS bitcell
XR6C0 BL0 BLB0 VSS VDDA VSS bitcell
XR7C0 BL0 BLB0 VSS VDDA VSS bitcell
XR8C0 BL0 BLB0 VSS VDDA VSS bitcell
XR9C0 BL0 BLB0 VSS VDDA VSS bitcell
XR10C0 BL0 BLB0 VSS VDDA VSS bitcell
XR11C0 BL0 BLB0 VSS VDDA VSS bitcell
XR12C0 BL0 BLB0 VSS VDDA VSS bitcell
XR13C0 BL0 BLB0 VSS VDDA VSS bitcell
XR14C0 BL0 BLB0 VSS VDDA VSS bitcell
XR15C0 BL0 BLB0 WL15 VDDA VSS bitcell
* column 1
XR0C1 BL1 BLB1 WL0 VDDA VSS bitcell
XR1C1 BL1 BLB1 VSS VDDA VSS bitcell
XR2C1 BL1 BLB1 VSS VDDA VSS bitcell
XR3C1 BL1 BLB1 VSS VDDA VSS bitcell
XR4C1 BL1 BLB1 VSS VDDA VSS bitcell
XR5C1 BL1 BLB1 VSS VDDA VSS bitcell
XR6C1 BL1 BLB1 VSS VDDA VSS bitcell
XR7C1 BL1 BLB1 VSS VDDA VSS bitcell
XR8C1 BL1 BLB1 VSS VDDA VSS bitcell
XR9C1 BL1 BLB1 VSS VDDA VSS bitcell
XR10C1 BL1 BLB1 VSS VDDA VSS bitcell
XR11C1 BL1 BLB1 VSS VDDA VSS bitcell
XR12C1 BL1 BLB1 VSS VDDA VSS bitcell
XR13C1 BL1 BLB1 VSS VDDA VSS bitcell
XR14C1 BL1 BLB1 VSS VDDA VSS bitcell
XR15C1 BL1 BLB1 WL15 VDDA VSS bitcell

* stored data before the first write
.ic v(xr0c0.q)={0} v(xr0c0.qb)={vdda}
.ic v(xr1c0.q)={vdda} v(xr1c0.qb)={0}
.ic v(xr2c0.q)={0} v(xr2c0.qb)={vdda}
.ic v(xr3c0.q)={vdda} v(xr3c0.qb)={0}
.ic v(xr4c0.q)={0} v(xr4c0.qb)={vdda}
.ic v(xr5c0.q)={vdda} v(xr5c0.qb)={0}
.ic v(xr6c0.q)={0} v(xr6c0.qb)={vdda}
.ic v(xr7c0.q)={vdda} v(xr7c0.qb)={0}
.ic v(xr8c0.q)={0} v(xr8c0.qb)={vdda}
.ic v(xr9c0.q)={vdda} v(xr9c0.qb)={0}
.ic v(xr10c0.q)={0} v(xr10c0.qb)={vdda}
.ic v(xr11c0.q)={vdda} v(xr11c0.qb)={0}
.ic v(xr12c0.q)={0} v(xr12c0.qb)={vdda}
.ic v(xr13c0.q)={vdda} v(xr13c0.qb)={0}
.ic v(xr14c0.q)={0} v(xr14c0.qb)={vdda}
.ic v(xr15c0.q)={vdda} v(xr15c0.qb)={0}
.ic v(xr0c1.q)={vdda} v(xr0c1.qb)={0}
.ic v(xr1c1.q)={0} v(xr1c1.qb)={vdda}
.ic v(xr2c1.q)={vdda} v(xr2c1.qb)={0}
.ic v(xr3c1.q)={0} v(xr3c1.qb)={vdda}
.ic v(xr4c1.q)={vdda} v(xr4c1.qb)={0}
.ic v(xr5c1.q)={0} v(xr5c1.qb)={vdda}
.ic v(xr6c1.q)={vdda} v(xr6c1.qb)={0}
.ic v(xr7c1.q)={0} v(xr7c1.qb)={vdda}
.ic v(xr8c1.q)={vdda} v(xr8c1.qb)={0}
.ic v(xr9c1.q)={0} v(xr9c1.qb)={vdda}
.ic v(xr10c1.q)={vdda} v(xr10c1.qb)={0}
.ic v(xr11c1.q)={0} v(xr11c1.qb)={vdda}
.ic v(xr12c1.q)={vdda} v(xr12c1.qb)={0}
.ic v(xr13c1.q)={0} v(xr13c1.qb)={vdda}
.ic v(xr14c1.q)={vdda} v(xr14c1.qb)={0}
.ic v(xr15c1.q)={0} v(xr15c1.qb)={vdda}
.ic v(xsa.qi)=0 v(xsa.qbi)={vdd} v(q)=0

.control
save v(VDD) v(Q) v(SAE) v(SAT) v(SAB)
tran 10p 43n

* set thresholds from the settled supply
meas tran vsupply avg v(VDD) from=0.2n to=0.9n
let vhalf = 0.5 * vsupply
let vlow = 0.1 * vsupply
let vhigh = 0.9 * vsupply
let tzero = 1n
let cycle = 3.5n

* expected Q per cycle; writes keep the last read value
compose expect values 0 0 0 0 1 0 1 0 0 1 0 0
let errors = 0
let split_min = 10
let delay_max = 0

* check each read
foreach k 4 5 6 7 9 11
  let tstart = tzero + $k * cycle
  let tend = tstart + cycle
  let tsample = tend - 0.1n
  let tsense = -1
  let tq = -1
  meas tran tsense when v(SAE)=$&vhalf rise=1 td=$&tstart
  if tsense lt 0
    echo read $k: no sense enable
    let errors = errors + 1
  else
    meas tran vtrue find v(SAT) at=$&tsense
    meas tran vbar find v(SAB) at=$&tsense
    meas tran qend find v(Q) at=$&tsample
    let split = abs(vtrue - vbar)
    let split_min = split_min gt split ? split : split_min
    let qbit = qend gt vhalf
    let expected = expect[$k]
    meas tran tq when v(Q)=$&vhalf cross=1 td=$&tsense
    if tq lt 0
      echo read $k: Q did not toggle
      let errors = errors + 1
    else
      if qbit = expected
        let delay = tq - tsense
        let delay_max = delay_max lt delay ? delay : delay_max
      else
        let errors = errors + 1
      end
    end
    echo read $k: Q $&qbit, expected $&expected, split $&split V
  end
end

* check that Q holds through the two writes
meas tran qmax_write max v(Q) from=29n to=32.5n
meas tran qmin_write min v(Q) from=36n to=39.5n
let q_held = (qmax_write lt vlow) & (qmin_write gt vhigh)
* a Q that moves during a write counts as one error
let errors = errors + 1 - q_held

let split_mv = 1000 * split_min
let sae_to_q_ns = 1e9 * delay_max
echo "errors = $&errors"
echo "split_mv = $&split_mv"
echo "sae_to_q_ns = $&sae_to_q_ns"
echo "q_held = $&q_held"
.endc

.end
