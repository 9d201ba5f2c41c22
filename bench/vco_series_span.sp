Series array capacitance span and side skew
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

* print the array's own change per band, averaged over the control range
let series_step_ff = ((cap[2] + cap[3]) - (cap[0] + cap[1]))*1e15/(2*15)
echo "series_step_ff = $&series_step_ff"

* measure each side to ground at CTRL 0.6 V, the other side held at the common mode
alter VCTRL dc = 0.6
alter VSP acphase = 0
alter VSN acphase = 0
let skew_pct = -1
let skew_band = -1
let c_lp_ff = 0
let c_ln_ff = 0
let clp = 0
let cln = 0
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let level = $b0*vsup
        alter VB0 dc = $&level
        let level = $b1*vsup
        alter VB1 dc = $&level
        let level = $b2*vsup
        alter VB2 dc = $&level
        let level = $b3*vsup
        alter VB3 dc = $&level
        alter VSP acmag = 1
        alter VSN acmag = 0
        ac lin 1 5e9 5e9
        let {$keep}.clp = imag(-i(VSP))*1e15/(2*pi*5e9)
        setplot $keep
        alter VSP acmag = 0
        alter VSN acmag = 1
        ac lin 1 5e9 5e9
        let {$keep}.cln = imag(-i(VSN))*1e15/(2*pi*5e9)
        setplot $keep

        * keep the band where the two sides differ most
        let band = 8*$b3 + 4*$b2 + 2*$b1 + $b0
        let skew = 200*abs(clp - cln)/(clp + cln)
        if band eq 0
          let c_lp_b0_ff = clp
          let c_ln_b0_ff = cln
        end
        if band eq 15
          let c_lp_b15_ff = clp
          let c_ln_b15_ff = cln
        end
        if skew gt skew_pct
          let skew_pct = skew
          let skew_band = band
          let c_lp_ff = clp
          let c_ln_ff = cln
        end
      end
    end
  end
end
echo "c_lp_b0_ff = $&c_lp_b0_ff"
echo "c_ln_b0_ff = $&c_ln_b0_ff"
echo "c_lp_b15_ff = $&c_lp_b15_ff"
echo "c_ln_b15_ff = $&c_ln_b15_ff"
echo "c_lp_ff = $&c_lp_ff"
echo "c_ln_ff = $&c_ln_ff"
echo "skew_band = $&skew_band"
echo "skew_pct = $&skew_pct"
.endc
.end
