Core negative conductance at 5 GHz
.include ../ip/vco_core.sp

* supply
VDD vdd 0 {vdd}

* core, with LP and LN held together at DC only
* The 1 H choke leaves the latch at its balanced point, so the tank nodes sit at the common mode
* the core sets for itself, and it is 31 Gohm at 5 GHz.
XCORE lp ln tail vdd 0 vco_core
LHOLD lp ln 1

* tail: the ten always-on units, 1.18 mA at 0.15 V with 1.2 kOhm of output resistance
* Eight of the tail schematic's always-on legs measured 1.1 to 1.7 kOhm between 0.25 and 0.5 V at tt, ss and ff.
VSENSE tail tailsrc 0
ITAIL tailsrc 0 dc 1.055m
RTAIL tailsrc 0 1.2k

* probe currents into each tank node
IPROBEP 0 lp dc 0 ac 1
IPROBEN 0 ln dc 0 ac 0

.control
set num_threads=1
setplot new
set keep = $curplot
let z11 = 0
let z21 = 0

* read the bias point and the PMOS well's forward bias
op
let vcm_v = (v(lp) + v(ln)) / 2
let vtail_v = v(tail)
let itail_ma = i(vsense) * 1e3
let vfb_v = v(vdd) - v(xcore.nwb)
echo "vcm_v = $&vcm_v"
echo "vtail_v = $&vtail_v"
echo "itail_ma = $&itail_ma"
echo "vfb_v = $&vfb_v"

* drive LP, then LN, and keep the impedance matrix
ac lin 1 5e9 5e9
let {$keep}.z11 = v(lp)
let {$keep}.z21 = v(ln)
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 1
ac lin 1 5e9 5e9
let z12 = v(lp)
let z22 = v(ln)
let z11 = {$keep}.z11
let z21 = {$keep}.z21

* differential admittance and each node's own admittance
* Rp = 280 Ohm is the smallest differential tank resistance in the Q budget.
let w = 2 * pi * 5e9
let ydiff = 1 / (z11 - z12 - z21 + z22)
let det = z11 * z22 - z12 * z21
let y11 = z22 / det
let y22 = z11 / det
let gneg_ms = -real(ydiff) * 1e3
let gneg_rp = -real(ydiff) * 280
let cdiff_ff = imag(ydiff) / w * 1e15
let c_lp_ff = imag(y11) / w * 1e15
let c_ln_ff = imag(y22) / w * 1e15
let c_skew_pct = (c_lp_ff - c_ln_ff) / (c_lp_ff + c_ln_ff) * 200
echo "gneg_ms = $&gneg_ms"
echo "gneg_rp = $&gneg_rp"
echo "cdiff_ff = $&cdiff_ff"
echo "c_lp_ff = $&c_lp_ff"
echo "c_ln_ff = $&c_ln_ff"
echo "c_skew_pct = $&c_skew_pct"
.endc
.end
