Series array capacitance span over the control range
.include ../ip/vco_series.sp

* set the supply, and drive the band bits through kit buffers on their own supply
VDD vdd 0 {vdd}
VDIG vdig 0 {vdd}
VB0 b0in 0 0
VB1 b1in 0 0
VB2 b2in 0 0
VB3 b3in 0 0
XBB0 b0 b0in vdig 0 sg13g2_buf_1
XBB1 b1 b1in vdig 0 sg13g2_buf_1
XBB2 b2 b2in vdig 0 sg13g2_buf_1
XBB3 b3 b3in vdig 0 sg13g2_buf_1

* feed the control voltage through the loop filter's 1 kOhm and 20 pF
VCTRL ctrlin 0 0.2
XRCTRL ctrlin ctrl 0 rppd w=1u l=3.3u
XCCTRL ctrl 0 cap_cmim w=115u l=115u

* drive the array with 1 V differential about the tank's common mode
VCM cm 0 0.62
VSP lp cm dc 0 ac 0.5
VSN ln cm dc 0 ac 0.5 180
XDUT lp ln ctrl b0 b1 b2 b3 vdd 0 vco_series

.control
set num_threads=1
setplot new
set keep = $curplot
let vsup = 0
let cap = vector(4)*0
let index = 0

* read the supply for the bit levels
op
let {$keep}.vsup = v(vdd)
setplot $keep

* measure band 0 (every unit off) and band 15 (every unit on) at both control ends
foreach band 0 15
  let level = ($band gt 0)*vsup
  alter VB0 dc = $&level
  alter VB1 dc = $&level
  alter VB2 dc = $&level
  alter VB3 dc = $&level
  foreach vctrl 0.2 1.0
    alter VCTRL dc = $vctrl
    ac lin 1 5e9 5e9
    let c = imag(-i(VSP))/(2*pi*5e9)
    let {$keep}.cap[{$keep}.index] = c
    setplot $keep
    let cf = cap[index]*1e15
    echo "cdiff_b{$band}_c{$vctrl}_ff = $&cf"
    let index = index + 1
  end
end

* print the spans
let span_b0_ff = (cap[1] - cap[0])*1e15
let span_b15_ff = (cap[3] - cap[2])*1e15
let span_ratio = span_b15_ff/span_b0_ff
echo "span_b0_ff = $&span_b0_ff"
echo "span_b15_ff = $&span_b15_ff"
echo "span_ratio = $&span_ratio"
.endc
.end
