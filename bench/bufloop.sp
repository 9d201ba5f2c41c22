Buffer bias loop gain
.include ../ip/vco_buf.sp
.include div2_load.sp

* supply and tank node
vdd vdd 0 {vdd}
vcm cm 0 0.62
rtank in cm 300
ctank in 0 2p

* open the loop between X and FB
* The loop is opened on the feedback side of X, so the first inverter still drives the second
* one and the divider while the loop gain is measured.
xamp in out x fb vdd 0 vco_buf_amp
vinj fb x dc 0 ac 1
iinj 0 fb dc 0 ac 0
xdiv out vdd 0 div2_load

.control
set num_threads=1

* inject voltage, then current
echo "bufloop: voltage injection"
ac dec 40 1meg 100g
alter vinj acmag=0
alter iinj acmag=1
echo "bufloop: current injection"
ac dec 40 1meg 100g

* combine both runs
* Middlebrook's double injection gives the loop gain without any assumption on the impedances
* on each side of the break: T = (Tv Ti - 1) / (Tv + Ti + 2).
let tv = -ac1.v(x)/ac1.v(fb)
let ti = i(vinj)/(1-i(vinj))
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* find the crossing
* A loop that never reaches 0 dB leaves pm_deg unprinted, which fails the row.
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let pm = 180+phase_ugf
let ugf_mhz = ugf/1e6
let t0_db = loop_db[0]
let tau_ns = 1e9/(2*pi*ugf)
echo "t0_db = $&t0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "tau_ns = $&tau_ns"
echo "pm_deg = $&pm"
.endc
.end
