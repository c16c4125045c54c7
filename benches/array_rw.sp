* Fusarow array read-write bench, critical row and column

.include ../ip/bitcell.sp
.include ../ip/array.sp
.include ../ip/rowdec.sp
.include ../ip/colio.sp
.include ../ip/senseamp.sp

* supplies
* VDDP comes straight from the VDD pin here; the header is tested in the macro benches
Vvdd vdd_pin 0 {vdd}
Rvdd vdd_pin VDD 1
Vvddp vddp_pin 0 {vdd}
Rvddp vddp_pin VDDP 1
Vvdda vdda_pin 0 {vdda}
Rvdda vdda_pin VDDA 1
Vvss VSS 0 0

* sequencer outputs through kit buffers
* The control block writes every source's PWL from the access sequence. WLEN is a fixed 1.8 ns
* pulse, and SAE's source rises 0.8 ns after WLEN's, so SAE crosses half supply about 1.0 ns
* after the WLEN edge (printed as wlen_to_sae_ns). The replica's fast-speed delay runs from
* about 0.6 ns at ff to 1.2 ns at ss, so this bench senses later than the macro except at ss.
* The replica block is left out because its cells are halfcells with no layout.
VINROW0 row0_src 0 PWL(0 0)
XBROW0 ROW0 row0_src VDD VSS sg13g2_buf_1
VINROW1 row1_src 0 PWL(0 0)
XBROW1 ROW1 row1_src VDD VSS sg13g2_buf_1
VINROW2 row2_src 0 PWL(0 0)
XBROW2 ROW2 row2_src VDD VSS sg13g2_buf_1
VINROW3 row3_src 0 PWL(0 0)
XBROW3 ROW3 row3_src VDD VSS sg13g2_buf_1
VINCSEL csel_src 0 PWL(0 0)
XBCSEL CSEL csel_src VDD VSS sg13g2_buf_4
VINRD rd_src 0 PWL(0 0)
XBRD RD rd_src VDD VSS sg13g2_buf_4
VINWREN wren_src 0 PWL(0 0)
XBWREN WREN wren_src VDD VSS sg13g2_buf_4
VINPRE_N pre_n_src 0 PWL(0 0)
XBPRE_N PRE_N pre_n_src VDD VSS sg13g2_buf_4
VINWLEN wlen_src 0 PWL(0 0)
XBWLEN WLEN wlen_src VDD VSS sg13g2_buf_4
VINRWLEN rwlen_src 0 PWL(0 0)
XBRWLEN RWLEN rwlen_src VDD VSS sg13g2_buf_1
* SAE drives the sense amplifiers on VDDP, as the replica's driver does
VINSAE sae_src 0 PWL(0 0)
XBSAE SAE sae_src VDDP VSS sg13g2_buf_4
VINDIN0 din0_src 0 PWL(0 0)
XBDIN0 DIN0 din0_src VDD VSS sg13g2_buf_1
VINDIN1 din1_src 0 PWL(0 0)
XBDIN1 DIN1 din1_src VDD VSS sg13g2_buf_1
VINDIN2 din2_src 0 PWL(0 0)
XBDIN2 DIN2 din2_src VDD VSS sg13g2_buf_1
VINDIN3 din3_src 0 PWL(0 0)
XBDIN3 DIN3 din3_src VDD VSS sg13g2_buf_1
VINDIN4 din4_src 0 PWL(0 0)
XBDIN4 DIN4 din4_src VDD VSS sg13g2_buf_1
VINDIN5 din5_src 0 PWL(0 0)
XBDIN5 DIN5 din5_src VDD VSS sg13g2_buf_1
VINDIN6 din6_src 0 PWL(0 0)
XBDIN6 DIN6 din6_src VDD VSS sg13g2_buf_1
VINDIN7 din7_src 0 PWL(0 0)
XBDIN7 DIN7 din7_src VDD VSS sg13g2_buf_1

* clamps and isolation stay off
VCLAMP clamp_src 0 0
XBCLAMP CLAMP clamp_src VDD VSS sg13g2_buf_1
VRCLAMP rclamp_src 0 0
XBRCLAMP RCLAMP rclamp_src VDD VSS sg13g2_buf_1
VISO iso_src 0 0
XBISO ISO iso_src VDD VSS sg13g2_buf_1

* cell under test; its bitline and word-line wire comes with the extracted view
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS array

* row decoder, word-line drivers and clamps
XROW ROW0 ROW1 ROW2 ROW3 WLEN RWLEN CLAMP RCLAMP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP VDD VSS rowdec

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

* estimated periphery wire, as in the macro's top level; RWL also stands for the replica's gates
CRWL RWL VSS 8f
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

* data and sense wire of each bit, and its Q pin load
.subckt bit_load DIN SAT SAB Q VDD VSS
CDIN DIN VSS 5f
CSAT SAT VSS 2f
CSAB SAB VSS 2f
XBQ qload Q VDD VSS sg13g2_buf_1
CQ Q VSS 20f
.ends bit_load
XLOAD0 DIN0 SAT0 SAB0 Q0 VDD VSS bit_load
XLOAD1 DIN1 SAT1 SAB1 Q1 VDD VSS bit_load
XLOAD2 DIN2 SAT2 SAB2 Q2 VDD VSS bit_load
XLOAD3 DIN3 SAT3 SAB3 Q3 VDD VSS bit_load
XLOAD4 DIN4 SAT4 SAB4 Q4 VDD VSS bit_load
XLOAD5 DIN5 SAT5 SAB5 Q5 VDD VSS bit_load
XLOAD6 DIN6 SAT6 SAB6 Q6 VDD VSS bit_load
XLOAD7 DIN7 SAT7 SAB7 Q7 VDD VSS bit_load

* stored data before the first access
.include array_rw_contents.inc

* output latches hold the inverse of the first read (85)
.ic v(xsa0.qi)={vdd} v(xsa0.qbi)=0 v(q0)={vdd}
.ic v(xsa1.qi)=0 v(xsa1.qbi)={vdd} v(q1)=0
.ic v(xsa2.qi)={vdd} v(xsa2.qbi)=0 v(q2)={vdd}
.ic v(xsa3.qi)=0 v(xsa3.qbi)={vdd} v(q3)=0
.ic v(xsa4.qi)={vdd} v(xsa4.qbi)=0 v(q4)={vdd}
.ic v(xsa5.qi)=0 v(xsa5.qbi)={vdd} v(q5)=0
.ic v(xsa6.qi)={vdd} v(xsa6.qbi)=0 v(q6)={vdd}
.ic v(xsa7.qi)=0 v(xsa7.qbi)={vdd} v(q7)=0

* nodes that the checks read
.save v(VDD) v(SAE)
.save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)
.save v(SAT0) v(SAT1) v(SAT2) v(SAT3) v(SAT4) v(SAT5) v(SAT6) v(SAT7)
.save v(SAB0) v(SAB1) v(SAB2) v(SAB3) v(SAB4) v(SAB5) v(SAB6) v(SAB7)

.control
* cycle timing: 4.5 ns accesses from 1.0 ns, 100 ps source edges, Q strobed 4.3 ns into a read
let first = 1n
let period = 4.5n
let edge = 100p
let strobe = 4.3n
let supply = @vvdd[dc]

* critical row 15: both words written inverted and read back, then restored and read back
compose critical_write values 1   1   0   0   1   1   0   0
compose critical_a0    values 0   1   1   0   0   1   0   1
compose critical_data  values 85  170 170 85  170 85  170 85

* each other row at A0=1, whose bit 7 is column 15: 170 written and read, then 85
compose other_write values 1   0   1   0
compose other_data  values 170 170 85  85

* lay out the accesses: the critical row, then rows 0 to 14
let cycles = 8 + 15 * 4
let access_write = vector(cycles)
let access_row = vector(cycles)
let access_a0 = vector(cycles)
let access_data = vector(cycles)
let k = 0
while k lt 8
  let access_write[k] = critical_write[k]
  let access_row[k] = 15
  let access_a0[k] = critical_a0[k]
  let access_data[k] = critical_data[k]
  let k = k + 1
end
let row = 0
while row lt 15
  let j = 0
  while j lt 4
    let access_write[k] = other_write[j]
    let access_row[k] = row
    let access_a0[k] = 1
    let access_data[k] = other_data[j]
    let k = k + 1
    let j = j + 1
  end
  let row = row + 1
end
let change = first + period * vector(cycles)

* hold the write data through the reads that follow
let access_din = vector(cycles)
let held = 0
let k = 0
while k lt cycles
  if access_write[k] eq 1
    let held = access_data[k]
  end
  let access_din[k] = held
  let k = k + 1
end

* row address, column select and write data change at the start of an access
let weight = 1
foreach bit 0 1 2 3
  let level = floor(access_row / weight) - 2 * floor(access_row / (2 * weight))
  set pin = row$bit
  .include array_rw_level.ctl
  let weight = 2 * weight
end
let level = access_a0
set pin = csel
.include array_rw_level.ctl
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let level = floor(access_din / weight) - 2 * floor(access_din / (2 * weight))
  set pin = din$bit
  .include array_rw_level.ctl
  let weight = 2 * weight
end

* pulsed lines: rise and fall in ns from the start of an access, in every access (2), in
* reads (0) or in writes (1)
compose pulse_rise values 0.2 0.4 0.4 0.2 1.2 0.2
compose pulse_fall values 2.8 2.2 2.2 2.8 2.3 2.5
compose pulse_when values 2   2   2   0   0   1
let p = 0
foreach line pre_n wlen rwlen rd sae wren
  let rise = 1n * pulse_rise[p]
  let fall = 1n * pulse_fall[p]
  let active = (pulse_when[p] eq 2) + (access_write eq pulse_when[p])
  set pin = $line
  .include array_rw_pulse.ctl
  let p = p + 1
end

* simulate up to the last read's strobe
let stop = change[cycles - 1] + strobe + edge
tran 1n $&stop 0 1n

* set thresholds from the settled supply
meas tran vsupply avg v(VDD) from=0.2n to=0.9n
let vhalf = 0.5 * vsupply

* check each read: Q at the strobe, and the split toward the expected bit at SAE
let errors = 0
let reads = 0
let split_min = 10
let sae_delay_max = 0
let wordline_rise = 1n * pulse_rise[1]
let k = 0
while k lt cycles
  if access_write[k] eq 0
    let t0 = change[k]
    let tq = t0 + strobe
    let value = access_data[k]
    let tsense = -1
    meas tran tsense when v(SAE)=$&vhalf rise=1 td=$&t0
    if tsense lt 0
      echo read $&reads: no sense enable
      let errors = errors + 8
    else
      let sae_delay = tsense - t0 - wordline_rise
      let sae_delay_max = sae_delay gt sae_delay_max ? sae_delay : sae_delay_max
    end
    foreach bit 0 1 2 3 4 5 6 7
      let want = floor(value / 2^$bit) - 2 * floor(value / 2^($bit + 1))
      meas tran qend find v(Q$bit) at=$&tq
      if (qend gt vhalf) ne want
        echo read $&reads bit $bit: Q $&qend V, expected $&want
        let errors = errors + 1
      end
      if tsense gt 0
        meas tran vtrue find v(SAT$bit) at=$&tsense
        meas tran vbar find v(SAB$bit) at=$&tsense
        let split = want ? vtrue - vbar : vbar - vtrue
        let split_min = split lt split_min ? split : split_min
      end
    end
    let reads = reads + 1
  end
  let k = k + 1
end

let split_min_mv = 1000 * split_min
let wlen_to_sae_ns = 1e9 * sae_delay_max
echo "errors = $&errors"
echo "reads = $&reads"
echo "split_min_mv = $&split_min_mv"
echo "wlen_to_sae_ns = $&wlen_to_sae_ns"
.endc

.end
