Tail current after IREF first flows and after EN, tail code 7
.include ../ip/vco_tail.sp

* supply, reference current from 10 us through the bench's source resistance, EN from 200 us
VDD vdd 0 {vdd}
IREF vdd iref pwl(0 0 10u 0 10.01u 100u)
XRIREF vdd iref 0 rhigh w=0.5u l=70u
VEN en 0 pwl(0 0 200u 0 200.001u {vdd})
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}

* TAIL held near the running circuit's voltage
XTAIL tail iref en t0 t1 t2 vdd 0 vco_tail
VSENSE tail hold 0
VHOLD hold 0 0.25

.control
set num_threads=1
tran 1u 20m 0 10u

* the bias line in standby: first time within 1 mV of its value at EN
meas tran bl_en_v find v(xtail.bl) at=199u
let bl_target = bl_en_v - 1m
meas tran bl_rise_s when v(xtail.bl)=$&bl_target cross=1
let standby_settle_us = (bl_rise_s - 10u) * 1e6
echo "standby_settle_us = $&standby_settle_us"

* the tail current just after EN against its value 20 ms later
let itail = -i(vsense)
meas tran start_a find itail at=210u
meas tran final_a find itail at=20m
meas tran late_a find itail at=10m
let itail_ma = final_a * 1e3
let drift_pct = 100 * (final_a - start_a) / final_a
let unsettled_pct = 100 * (final_a - late_a) / final_a
echo "itail_ma = $&itail_ma"
echo "drift_pct = $&drift_pct"
echo "unsettled_pct = $&unsettled_pct"
.endc
.end
