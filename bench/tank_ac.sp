Tank tuning, small signal
.include ../ip/vco_coarse.sp
.include ../ip/vco_series.sp
.include ../ip/inductor.sp

* set supply, band code and control
VDD vdd 0 {vdd}
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VCTRL ctrl 0 0.2

* the tank inductor, 0.776 nH with Q = 12
XIND lp ln 0 inductor

* load with a stand-in for core and buffers
CSTAND lp ln 0.45p
RSTAND lp ln 1.6k

* bias at the common mode of the running core
* Large resistors set 0.62 V without loading the tank.
VCM cm 0 0.62
RCMP cm lp 1meg
RCMN cm ln 1meg

* place the arrays in the tank
XCOARSE lp ln b0 b1 b2 b3 vdd 0 vco_coarse
XSERIES lp ln ctrl b0 b1 b2 b3 vdd 0 vco_series

* drive 1 A differentially into LP
IDRV ln lp dc 0 ac 1

* drive the arrays alone with 1 V differential
VCP cp cm2 dc 0 ac 0.5
VCN cn cm2 dc 0 ac 0.5 180
VCM2 cm2 0 0.62
XCOARSE2 cp cn b0 b1 b2 b3 vdd 0 vco_coarse
VSP sp cm3 dc 0 ac 0.5
VSN sn cm3 dc 0 ac 0.5 180
VCM3 cm3 0 0.62
XSERIES2 sp sn ctrl b0 b1 b2 b3 vdd 0 vco_series

* drive one coarse unit on and one off, off unit held at its own VOFF rail
VUP up cm4 dc 0 ac 0.5
VUN un cm4 dc 0 ac 0.5 180
VFP fp cm4 dc 0 ac 0.5
VFN fn cm4 dc 0 ac 0.5 180
VCM4 cm4 0 0.62
XVOFFU voffu vdd 0 vco_coarse_voff
XUNITON up un vdd voffu vdd 0 ua ub vco_coarse_cell
XUNITOFF fp fn 0 voffu vdd 0 fa fb vco_coarse_cell

.control
set num_threads=1
setplot new
set keep = $curplot
let vsup = 0
let coarse_a_dc = 0
let series_s_dc = 0
let coff = 0
let ftop = vector(16)*0
let fbot = vector(16)*0
let qtop = vector(16)*0
let qbot = vector(16)*0
let fpk = 0
let qpk = 0
let rpk = 0

* read the supply level for the bit sources
op
let {$keep}.vsup = v(vdd)
let {$keep}.coarse_a_dc = v(xcoarse2.sa0)
let {$keep}.series_s_dc = v(xseries2.sp0)
setplot $keep

* sweep every band at both control ends
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $band
  let bit3 = floor(code/8)
  let bit2 = floor((code - 8*bit3)/4)
  let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  let v0 = bit0*vsup
  let v1 = bit1*vsup
  let v2 = bit2*vsup
  let v3 = bit3*vsup
  alter VB0 dc = $&v0
  alter VB1 dc = $&v1
  alter VB2 dc = $&v2
  alter VB3 dc = $&v3
  foreach level 0.2 1.0
    alter VCTRL dc = $level

    * find the impedance peak on a coarse grid, then refine
    * Q comes from the phase slope across the fine grid, Q = -(f0/2) dphi/df.
    ac lin 641 3.8e9 7.0e9
    let zm = mag(v(lp)-v(ln))
    let fc = vecmax((zm ge vecmax(zm))*real(frequency))
    let fa = fc - 6e6
    let fb = fc + 6e6
    ac lin 241 $&fa $&fb
    let zm = mag(v(lp)-v(ln))
    let zp = ph(v(lp)-v(ln))
    let ff = vecmax((zm ge vecmax(zm))*real(frequency))
    let {$keep}.fpk = ff
    let {$keep}.rpk = vecmax(zm)
    let {$keep}.qpk = -ff/2*(zp[240] - zp[0])/(real(frequency[240]) - real(frequency[0]))
    setplot $keep
    if $level = 0.2
      let ftop[$band] = fpk
      let qtop[$band] = qpk
    else
      let fbot[$band] = fpk
      let qbot[$band] = qpk
    end
    let fg = fpk/1e9
    let rk = rpk
    echo "f_b{$band}_c{$level}_ghz = $&fg"
    echo "rp_b{$band}_c{$level}_ohm = $&rk"
  end
end

* compute per-band slope and overlap
let kv = (ftop - fbot)/0.8
let centre = (ftop + fbot)/2
let overlap = vector(15)*0
let ratio = vector(15)*0
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let next = $band + 1
  let step = centre[$band] - centre[next]
  let overlap[$band] = (ftop[next] - fbot[$band])/step*100
  let ratio[$band] = (ftop[$band] - fbot[$band])/step
  let kb = kv[$band]/1e6
  let ob = overlap[$band]
  let sb = step/1e6
  echo "kvco_b{$band}_mhz_v = -$&kb"
  echo "step_b{$band}_mhz = $&sb"
  echo "overlap_b{$band}_pct = $&ob"
end
let kb = kv[15]/1e6
echo "kvco_b15_mhz_v = -$&kb"

* print the summary
let f_low_ghz = vecmin(fbot)/1e9
let f_high_ghz = vecmax(ftop)/1e9
let overlap_min_pct = vecmin(overlap)
let range_step_min = vecmin(ratio)
let kvco_ratio = vecmax(kv)/vecmin(kv)
let kvco_max_mhz_v = vecmax(kv)/1e6
let kvco_min_mhz_v = vecmin(kv)/1e6
let qmin = (qtop + qbot)/2 - abs(qtop - qbot)/2
let q_b0 = qmin[0]
let q_b8 = qmin[8]
let q_b15 = qmin[15]
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_min_pct = $&overlap_min_pct"
echo "range_step_min = $&range_step_min"
echo "kvco_ratio = $&kvco_ratio"
echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
echo "kvco_min_mhz_v = $&kvco_min_mhz_v"
echo "q_b0 = $&q_b0"
echo "q_b8 = $&q_b8"
echo "q_b15 = $&q_b15"

* measure array loss with every unit off at 4.9 GHz
alter VB0 dc = 0
alter VB1 dc = 0
alter VB2 dc = 0
alter VB3 dc = 0
alter VCTRL dc = 0.6
ac lin 1 4.9e9 4.9e9
let {$keep}.coff = imag(-i(VCP))/(2*pi*4.9e9)
let gc = real(-i(VCP))
let coarse_g_b0_ms = gc*1e3
let coarse_invq_b0 = gc/32.5e-3
echo "coarse_g_b0_ms = $&coarse_g_b0_ms"
echo "coarse_invq_b0 = $&coarse_invq_b0"

* measure the coarse unit alone
let con = imag(-i(VUP))/(2*pi*4.9e9)
let coff = imag(-i(VFP))/(2*pi*4.9e9)
let unit_on_ff = con*1e15
let unit_off_ff = coff*1e15
let unit_on_off = con/coff
echo "unit_on_ff = $&unit_on_ff"
echo "unit_off_ff = $&unit_off_ff"
echo "unit_on_off = $&unit_on_off"

* estimate the off switch node peak at 0.3 V tank amplitude
let ra = mag(v(xcoarse2.sa0))/0.5
let rs = mag(v(xseries2.sp0))/0.5
let coarse_off_peak_v = {$keep}.coarse_a_dc + 0.3*ra
let series_off_peak_v = {$keep}.series_s_dc + 0.3*rs
echo "coarse_off_peak_v = $&coarse_off_peak_v"
echo "series_off_peak_v = $&series_off_peak_v"

* measure array loss at band 8 at 4.9 GHz
let vs = {$keep}.vsup
alter VB3 dc = $&vs
ac lin 1 4.9e9 4.9e9
let gc = real(-i(VCP))
let gs = real(-i(VSP))
let cc = imag(-i(VCP))/(2*pi*4.9e9)
let cs = imag(-i(VSP))/(2*pi*4.9e9)
let coarse_g_b8_ms = gc*1e3
let series_g_b8_ms = gs*1e3
let coarse_invq_b8 = gc/32.5e-3
let series_invq_b8 = gs/32.5e-3
let coarse_step_ff = (cc - {$keep}.coff)*1e15/8
let series_c_b8_ff = cs*1e15
echo "coarse_g_b8_ms = $&coarse_g_b8_ms"
echo "series_g_b8_ms = $&series_g_b8_ms"
echo "coarse_invq_b8 = $&coarse_invq_b8"
echo "series_invq_b8 = $&series_invq_b8"
echo "coarse_step_ff = $&coarse_step_ff"
echo "series_c_b8_ff = $&series_c_b8_ff"
.endc
.end
