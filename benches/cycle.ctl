* Fusarow self-timed cycle
* Sets cycle_ns to the time from clk_rise to READY's first rise after the time in after, the end
* of the access's self-timed cycle. READY that never returns keeps the measure at 1 s, which fails
* every figure built on it.
let ready_back = 1
meas tran ready_back when v(ready)=half rise=1 td=$&after
let cycle_ns = (ready_back - clk_rise) * 1e9
