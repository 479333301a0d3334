* settled start of the dimming filter
* the run starts a time start_offset into a pwm high phase, where mid and vdim stand off their
* means by the same small amount, lift, which is negative (the nodes stand below). The operating
* point is taken with pwm high and vref at duty * vref + lift, so both nodes settle there, leakage
* included, and vref steps to its value at 1 ns. First-order mid with vdim held; filter_r and
* filter_c are the nominal sections.
.param duty_bounded = {min(duty, 0.99)}
.param tau_mid = {filter_c * filter_r / 2}
.param swing = {vref_volts / 2}
.param mean_rel = {duty_bounded * swing}
.param decay_period = {exp(-period / tau_mid)}
.param mid_min = {swing * (exp(-(1 - duty_bounded) * period / tau_mid) - decay_period) / (1 - decay_period)}
.param mid_max = {swing * (1 - exp(-duty_bounded * period / tau_mid)) / (1 - decay_period)}
.param mean_crossing = {tau_mid * ln((swing - mid_min) / (swing - mean_rel))}
.param area_high_end = {(swing - mean_rel) * duty_bounded * period + (mid_min - swing) * tau_mid * (1 - exp(-duty_bounded * period / tau_mid))}
.param area_sum_high = {(swing - mean_rel) * (duty_bounded * period)**2 / 2 + (mid_min - swing) * tau_mid * (duty_bounded * period - tau_mid * (1 - exp(-duty_bounded * period / tau_mid)))}
.param area_sum_low = {area_high_end * (1 - duty_bounded) * period - mean_rel * ((1 - duty_bounded) * period)**2 / 2 + mid_max * tau_mid * ((1 - duty_bounded) * period - tau_mid * (1 - exp(-(1 - duty_bounded) * period / tau_mid)))}
.param area_crossing = {(swing - mean_rel) * mean_crossing + (mid_min - swing) * tau_mid * (1 - exp(-mean_crossing / tau_mid))}
.param lift = {duty > 0.99 ? 0 : (area_crossing - (area_sum_high + area_sum_low) / period) / (filter_r * filter_c)}
.param start_offset = {duty > 0.99 ? 0 : mean_crossing + lift * tau_mid / (swing - mean_rel)}
.param pwm_low = {duty > 0.99 ? 1 : 0}
