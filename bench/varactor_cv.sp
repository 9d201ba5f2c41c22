Varactor C-V at 5 GHz
.include ../ip/vco_series.sp

* hold one varactor's gate at 0 V
* The control source drives drain, source and bulk together, so its current is the whole admittance.
VGATE gate 0 0
VCTRL ctrl 0 dc 0.2 ac 1
XVAR gate ctrl vco_series_varactor

* step the whole series array for the X hold, every unit on at the top control level
* The tank is stepped from 0.22 V to 0.62 V as at enable, and X must fall back to 0 V.
VDD vdd 0 {vdd}
VCTRLX ctrlx 0 1.0
VTANK tank 0 pwl(0 0.22 0.1n 0.22 0.15n 0.62)
XSER tank tank ctrlx vdd vdd vdd vdd vdd 0 vco_series

.control
set num_threads=1
setplot new
set keep = $curplot
let level = vector(9)*0.1 + 0.2
let cvar = vector(9)*0
let qvar = vector(9)*0
let index = 0

* sweep the control voltage
foreach vctrl 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter VCTRL dc = $vctrl
  ac lin 1 5e9 5e9
  let y = -i(VCTRL)
  let {$keep}.cvar[{$keep}.index] = imag(y)/(2*pi*5e9)
  let {$keep}.qvar[{$keep}.index] = imag(y)/real(y)
  setplot $keep
  let cf = cvar[index]*1e15
  let qf = qvar[index]
  echo "cvar_{$vctrl}_ff = $&cf"
  echo "qvar_{$vctrl} = $&qf"
  let index = index + 1
end

* print the summary
* The slope region is where dC/dV exceeds half its peak, found on the 0.1 V grid.
let slope = (cvar[1,8] - cvar[0,7])/0.1
let peak = vecmax(slope)
let mark = slope ge peak/2
let mid = (level[0,7] + level[1,8])/2
let cvar_low_ff = cvar[0]*1e15
let cvar_high_ff = cvar[8]*1e15
let cvar_ratio = cvar[8]/cvar[0]
let cvar_mean_slope_ff_v = (cvar[8] - cvar[0])/0.8*1e15
let cvar_peak_slope_ff_v = peak*1e15
let slope_from_v = vecmin(mid*mark + 2*(1 - mark)) - 0.05
let slope_to_v = vecmax(mid*mark) + 0.05
let qvar_min = vecmin(qvar)
echo "cvar_low_ff = $&cvar_low_ff"
echo "cvar_high_ff = $&cvar_high_ff"
echo "cvar_ratio = $&cvar_ratio"
echo "cvar_mean_slope_ff_v = $&cvar_mean_slope_ff_v"
echo "cvar_peak_slope_ff_v = $&cvar_peak_slope_ff_v"
echo "slope_from_v = $&slope_from_v"
echo "slope_to_v = $&slope_to_v"
echo "qvar_min = $&qvar_min"

* time the settling of X after the enable step
tran 5p 12n
let vx = v(xser.xp)
let vpeak = vecmax(vx)
let vtarget = vpeak/exp(1)
let late = (vx le vtarget)*(time gt 0.15n)
let x_tau_ns = (vecmin(time*late + 1*(1 - late)) - 0.15e-9)*1e9
let x_step_v = vpeak
echo "x_step_v = $&x_step_v"
echo "x_tau_ns = $&x_tau_ns"
.endc
.end
