Fusarow model path: wake-up steps

.include model_path.inc

.save v(ready) v(sleep) v(xdut.hdr) v(xdut.pwr_ok) v(xdut.vddp) v(xdut.done)
.tran 50p 20n 0 1n

.control
* The wake-up alone, with no access, up to a nanosecond before the path deck's first edge.
.include model_asleep.ctl
run
.include model_wake.ctl
rusage time
.endc
.end
