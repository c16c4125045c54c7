* Fusarow VDDP detector sweep

* supplies
Vvdd vdd_pin 0 {vdd}
Rvdd vdd_pin VDD 1
Vvss VSS 0 0

* header enable through a kit buffer, low from 10 ns
Vhdr hdr_src 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
XBHDR HDR hdr_src VDD VSS sg13g2_buf_1

* VDDP ramp, up in 4 us and down in 4 us
* Force VDDP through 1 ohm like a supply, because the enabled header
* sources several mA into it and a weaker source would never pull it low.
Vramp vddp_src 0 PWL(0 0 100n 0 4.1u {vdd} 4.3u {vdd} 8.3u 0 8.4u 0)
Rramp vddp_src VDDP 1

* detector under test
XDUT HDR VDDP PWR_OK VDD VSS powergate

* PWR_OK load: a kit gate input, as in the sequencer
XBOK ok_load PWR_OK VDD VSS sg13g2_buf_1

* copies of the sequencer's isolation gates for DONE and RWLOFF, reading VDDP
* as a VDDP-level high, which they must see before the replica-only cycle ends
XRXD rx_done VDDP VDD VDD VSS sg13g2_and2_1
XRXR rx_rwloff VDDP VSS VDD VSS sg13g2_or2_1

.save v(vddp) v(pwr_ok) v(vdd) v(vdd_pin) v(rx_done) v(rx_rwloff)

.control
set num_threads=1
tran 1n 8.4u

* find both trips at half the supply
let half = v(vdd_pin)[0] / 2
meas tran trip_rise_v find v(vddp) when v(pwr_ok)=$&half rise=1
meas tran trip_fall_v find v(vddp) when v(pwr_ok)=$&half fall=1
meas tran vdd_rise find v(vdd) when v(pwr_ok)=$&half rise=1
meas tran vdd_fall find v(vdd) when v(pwr_ok)=$&half fall=1

* find where the isolation gates first read VDDP as high
meas tran read_done_v find v(vddp) when v(rx_done)=$&half rise=1
meas tran read_rwloff_v find v(vddp) when v(rx_rwloff)=$&half rise=1

* report trips, hysteresis and fractions of VDD
let hysteresis_mv = (trip_rise_v - trip_fall_v) * 1000
let trip_rise_frac = trip_rise_v / vdd_rise
let trip_fall_frac = trip_fall_v / vdd_fall
let rise_margin_mv = (trip_rise_v - max(read_done_v, read_rwloff_v)) * 1000
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "trip_rise_frac = $&trip_rise_frac"
echo "trip_fall_frac = $&trip_fall_frac"
echo "rise_margin_mv = $&rise_margin_mv"
quit
.endc

.end
