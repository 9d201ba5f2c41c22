Buffer drive into the divider
.include ../ip/vco_buf.sp
.include div2_load.sp

* supplies
vbuf vbuf 0 {vdd}
vdiv vdiv 0 {vdd}

* tank node through its source resistance
vs src 0 dc 0.62 ac 1 sin(0.62 0.3 4.9g)
rs src in 300
xbuf in out vbuf 0 vco_buf
xdiv out vdiv 0 div2_load

.control
set num_threads=1

* measure the input load
* The admittance behind rs comes from the source current, so no second copy is needed.
ac lin 1 4.9g 4.9g
let zin = 1/(-i(vs)) - 300
let cin_ff = imag(1/zin)/(2*pi*4.9e9)*1e15
echo "cin_ff = $&cin_ff"

* drive at 4.9 GHz
* The first 10 ns are skipped so that the bias loop has settled to the large-signal point.
echo "buf_tran: 0.3 V at 4.9 GHz"
tran 0.5p 14n 0 1p
meas tran out_max max v(out) from=10n to=14n
meas tran out_min min v(out) from=10n to=14n
meas tran ibuf avg i(vbuf) from=10n to=14n
meas tran supply avg v(vbuf) from=10n to=14n
let drive_pct = 100*(out_max-out_min)/supply
let buf_power_mw = -1e3*ibuf*supply
echo "drive_pct = $&drive_pct"
echo "buf_power_mw = $&buf_power_mw"

* sweep the band ends at both swings
* Each case prints its own line; the worst at 0.3 V and at 0.25 V follow.
set drive_min_pct = $&drive_pct
set drive_low_pct = 1000
foreach freq 4750 5050
  let freq_hz = $freq*1e6
  echo "buf_tran: 0.3 V at $freq MHz"
  alter @vs[sin] = [ 0.62 0.3 $&freq_hz ]
  tran 0.5p 14n 0 1p
  meas tran out_max max v(out) from=10n to=14n
  meas tran out_min min v(out) from=10n to=14n
  meas tran supply avg v(vbuf) from=10n to=14n
  let case_pct = 100*(out_max-out_min)/supply
  echo "drive_pct_300mv_$freq = $&case_pct"
  if case_pct < $drive_min_pct
    set drive_min_pct = $&case_pct
  end
end
foreach freq 4750 5050
  let freq_hz = $freq*1e6
  echo "buf_tran: 0.25 V at $freq MHz"
  alter @vs[sin] = [ 0.62 0.25 $&freq_hz ]
  tran 0.5p 14n 0 1p
  meas tran out_max max v(out) from=10n to=14n
  meas tran out_min min v(out) from=10n to=14n
  meas tran supply avg v(vbuf) from=10n to=14n
  let case_pct = 100*(out_max-out_min)/supply
  echo "drive_pct_250mv_$freq = $&case_pct"
  if case_pct < $drive_low_pct
    set drive_low_pct = $&case_pct
  end
end
echo "drive_min_pct = $drive_min_pct"
echo "drive_low_pct = $drive_low_pct"
.endc
.end
