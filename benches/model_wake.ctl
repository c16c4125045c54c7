* Fusarow wake-up steps from a collapsed VDDP
* Times the steps from SLEEP falling at sleep_end to READY (ns): the VDDP ramp from the header's
* turn-on to PWR_OK, the replica-only cycle from PWR_OK to DONE, and the handshake from DONE to
* READY. Prints them with the PWR_OK trip as a fraction of supply and VDDP as SLEEP falls.
let half = 0.5 * supply
let wake_from = sleep_end - 1n
meas tran sleep_fall when v(sleep)=half fall=1 td=$&wake_from
meas tran hdr_fall when v(xdut.hdr)=half fall=1 td=$&wake_from
meas tran vddp_start find v(xdut.vddp) at=$&sleep_fall
meas tran pwr_ok_rise when v(xdut.pwr_ok)=half rise=1 td=$&wake_from
meas tran vddp_trip find v(xdut.vddp) at=$&pwr_ok_rise
meas tran ready_rise when v(ready)=half rise=1 td=$&wake_from

* take DONE's first rise after PWR_OK, once it was low, since DONE can pulse while VDDP ramps
let done_low_seen = (time gt pwr_ok_rise) * (v(xdut.done) lt half)
let done_low = minimum(time + (1 - done_low_seen))
let done_high_seen = (time gt done_low) * (v(xdut.done) gt half)
let done_rise = minimum(time + (1 - done_high_seen))

let t_vddp_ramp_ns = (pwr_ok_rise - hdr_fall) * 1e9
let t_replica_cycle_ns = (done_rise - pwr_ok_rise) * 1e9
let t_handshake_ns = (ready_rise - done_rise) * 1e9
let pwr_ok_trip = vddp_trip / supply
let t_ready_ns = (ready_rise - sleep_fall) * 1e9
echo "t_vddp_ramp_ns = $&t_vddp_ramp_ns"
echo "t_replica_cycle_ns = $&t_replica_cycle_ns"
echo "t_handshake_ns = $&t_handshake_ns"
echo "pwr_ok_trip = $&pwr_ok_trip"
echo "t_ready_ns = $&t_ready_ns"
echo "vddp_start_v = $&vddp_start"
