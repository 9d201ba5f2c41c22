Coarse array on/off capacitance at 5 GHz
.include ../ip/vco_coarse.sp

* set the supply and the tank common mode
VDD vdd 0 {vdd}
VCM cm 0 0.62

* set every bit of one array and none of the other, through the array's own bit drivers
VALL ball 0 {vdd}
VNONE bnone 0 0

* drive each array with 1 V differential
VONP onp cm dc 0 ac 0.5
VONN onn cm dc 0 ac 0.5 180
XALL onp onn ball ball ball ball vdd 0 vco_coarse
VOFFP offp cm dc 0 ac 0.5
VOFFN offn cm dc 0 ac 0.5 180
XNONE offp offn bnone bnone bnone bnone vdd 0 vco_coarse

* measure the base pair alone, sized as XCB1 and XCB2
* Keep this size equal to the schematic's base pair, because its capacitance is taken off both codes.
.param base_side = 3.3u
VBP basep cm dc 0 ac 0.5
VBN basen cm dc 0 ac 0.5 180
XB1 basep basen cap_cmim w={base_side} l={base_side}
XB2 basen basep cap_cmim w={base_side} l={base_side}

.control
set num_threads=1
ac lin 1 5e9 5e9

* take the differential capacitance from half the difference of the two side currents
let w = 2*pi*5e9
let c_on = imag((i(VONN) - i(VONP))/2)/w
let c_off = imag((i(VOFFN) - i(VOFFP))/2)/w
let c_base = imag((i(VBN) - i(VBP))/2)/w
let q_on = imag(i(VONN) - i(VONP))/real(i(VONN) - i(VONP))

* divide the switched part on by the switched part off
let on_off_ratio = real((c_on - c_base)/(c_off - c_base))
let c_on_ff = real(c_on)*1e15
let c_off_ff = real(c_off)*1e15
let c_base_ff = real(c_base)*1e15
let step_ff = (c_on_ff - c_off_ff)/15
let q_all_on = real(q_on)
echo "c_on_ff = $&c_on_ff"
echo "c_off_ff = $&c_off_ff"
echo "c_base_ff = $&c_base_ff"
echo "step_ff = $&step_ff"
echo "q_all_on = $&q_all_on"
echo "on_off_ratio = $&on_off_ratio"

* drive LP alone, LN held at AC ground
alter VONN acmag = 0
alter VOFFN acmag = 0
ac lin 1 5e9 5e9
let w = 2*pi*5e9
let c_lp_on_ff = imag(-i(VONP)/v(onp))/w*1e15
let c_lp_off_ff = imag(-i(VOFFP)/v(offp))/w*1e15
set lp_on = "$&c_lp_on_ff"
set lp_off = "$&c_lp_off_ff"

* drive LN alone, LP held at AC ground
alter VONN acmag = 0.5
alter VOFFN acmag = 0.5
alter VONP acmag = 0
alter VOFFP acmag = 0
ac lin 1 5e9 5e9
let w = 2*pi*5e9
let c_ln_on_ff = imag(-i(VONN)/v(onn))/w*1e15
let c_ln_off_ff = imag(-i(VOFFN)/v(offn))/w*1e15

* compare the sides in each code, as a percent of their mean
let c_lp_on_ff = $lp_on
let c_lp_off_ff = $lp_off
let skew_on_pct = 200*abs(c_lp_on_ff - c_ln_on_ff)/(c_lp_on_ff + c_ln_on_ff)
let skew_off_pct = 200*abs(c_lp_off_ff - c_ln_off_ff)/(c_lp_off_ff + c_ln_off_ff)
echo "c_lp_on_ff = $&c_lp_on_ff"
echo "c_ln_on_ff = $&c_ln_on_ff"
echo "c_lp_off_ff = $&c_lp_off_ff"
echo "c_ln_off_ff = $&c_ln_off_ff"
echo "skew_on_pct = $&skew_on_pct"
echo "skew_off_pct = $&skew_off_pct"

* report the code where the sides differ most
if skew_on_pct > skew_off_pct
  let c_lp_ff = c_lp_on_ff
  let c_ln_ff = c_ln_on_ff
  let skew_pct = skew_on_pct
else
  let c_lp_ff = c_lp_off_ff
  let c_ln_ff = c_ln_off_ff
  let skew_pct = skew_off_pct
end
echo "c_lp_ff = $&c_lp_ff"
echo "c_ln_ff = $&c_ln_ff"
echo "skew_pct = $&skew_pct"
.endc
.end
