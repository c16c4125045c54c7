* Fusarow reset asleep, for a wake-up from a collapsed VDDP
* Reset is released at 0.5 ns with SLEEP high, the switch of model_path.inc discharges VDDP
* from 6 to 9 ns, and SLEEP falls at sleep_end. An .ic of 0 V on VDDP with the header on found
* no operating point at ss, cold, so the bench discharges VDDP in place of setting it.
let supply = @vbench[dc]
let sleep_end = 10n
let sleep_fall_end = sleep_end + 100p
alter vinrst_n pwl = [ 0 0 0.5n 0 0.6n $&supply ]
alter vinsleep pwl = [ 0 0 0.1n $&supply $&sleep_end $&supply $&sleep_fall_end 0 ]
