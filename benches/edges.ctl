* Fusarow sequence edges of one read
* Times the far word line, SAE and PRE_N after the time in after, and keeps the least
* precharge gaps over every read that it is run for (ns). wl_half, sae_half and pre_half
* are those nodes less half supply.
meas tran wl_rise when wl_half=0 rise=1 td=$&after
meas tran sae_rise when sae_half=0 rise=1 td=$&after
meas tran wl_fall when wl_half=0 fall=1 td=$&after
meas tran sae_fall when sae_half=0 fall=1 td=$&after
meas tran pre_rise when pre_half=0 rise=1 td=$&after
meas tran pre_fall when pre_half=0 fall=1 td=$&after
let wl_sae_ns = (sae_rise - wl_rise) * 1e9
let pre_after_wl_ns = min(pre_after_wl_ns, (pre_fall - wl_fall) * 1e9)
let pre_after_sae_ns = min(pre_after_sae_ns, (pre_fall - sae_fall) * 1e9)
let pre_before_wl_ns = min(pre_before_wl_ns, (wl_rise - pre_rise) * 1e9)
