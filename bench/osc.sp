Masvarel oscillator in the off switches' worst state, then at band 8, tail code 4, CTRL 0.6 V
.include ../ip/masvarel_vco.sp
.include div2_load.sp
.include stimulus.sp
.include pins_ctrl.sp
.param kick=0.45
.param band=0 trim=7 band2=8 trim2=4
* no band search in this run
.param tsearch=1
.csparam tchange={tchange}

.control
set num_threads=1
option method=gear

* start in band 0 at tail code 7, every unit off at the largest swing, for 20 ns from enable,
* then run band 8 at tail code 4 for 22 ns (the 1.08 V corners settle by 21 ns), both codes
* loaded through the control logic
save v(lp) v(ln) v(outp) v(outn) i(vdd) v(xdut.xseries.xp) v(xdut.xseries.xn)
save v(xdut.xcoarse.sa0) v(xdut.xcoarse.sb0) v(xdut.xcoarse.d0) v(xdut.xseries.sp0) v(xdut.xseries.d0)
save @n.xdut.xtail.xml1.nsg13_lv_nmos[ids] @n.xdut.xtail.xml2.nsg13_lv_nmos[ids] @n.xdut.xtail.xml3.nsg13_lv_nmos[ids]
save @n.xdut.xtail.xml4.nsg13_lv_nmos[ids] @n.xdut.xtail.xml5.nsg13_lv_nmos[ids] @n.xdut.xtail.xml6.nsg13_lv_nmos[ids]
save @n.xdut.xtail.xml7.nsg13_lv_nmos[ids] @n.xdut.xtail.xml8.nsg13_lv_nmos[ids] @n.xdut.xtail.xml9.nsg13_lv_nmos[ids]
save @n.xdut.xtail.xml10.nsg13_lv_nmos[ids] @n.xdut.xtail.xml11.nsg13_lv_nmos[ids] @n.xdut.xtail.xml12.nsg13_lv_nmos[ids]
save @n.xdut.xtail.xml13.nsg13_lv_nmos[ids] @n.xdut.xtail.xml14.nsg13_lv_nmos[ids]
save @n.xdut.xtail.xmlb1.nsg13_lv_nmos[ids] @n.xdut.xtail.xmlb2.nsg13_lv_nmos[ids] @n.xdut.xtail.xmlb3.nsg13_lv_nmos[ids] @n.xdut.xtail.xmlb4.nsg13_lv_nmos[ids] @n.xdut.xtail.xmlb5.nsg13_lv_nmos[ids] @n.xdut.xtail.xmlb6.nsg13_lv_nmos[ids] @n.xdut.xtail.xmlb7.nsg13_lv_nmos[ids] @n.xdut.xtail.xmlb8.nsg13_lv_nmos[ids]
save @n.xdut.xtail.xmlb9.nsg13_lv_nmos[ids] @n.xdut.xtail.xmlb10.nsg13_lv_nmos[ids] @n.xdut.xtail.xmlb11.nsg13_lv_nmos[ids] @n.xdut.xtail.xmlb12.nsg13_lv_nmos[ids]
tran 4p 72.1n 0 4p

* sum the tail legs and take the off-switch terminal stress
let itail = @n.xdut.xtail.xml1.nsg13_lv_nmos[ids] + @n.xdut.xtail.xml2.nsg13_lv_nmos[ids] + @n.xdut.xtail.xml3.nsg13_lv_nmos[ids] + @n.xdut.xtail.xml4.nsg13_lv_nmos[ids] + @n.xdut.xtail.xml5.nsg13_lv_nmos[ids] + @n.xdut.xtail.xml6.nsg13_lv_nmos[ids] + @n.xdut.xtail.xml7.nsg13_lv_nmos[ids] + @n.xdut.xtail.xml8.nsg13_lv_nmos[ids] + @n.xdut.xtail.xml9.nsg13_lv_nmos[ids] + @n.xdut.xtail.xml10.nsg13_lv_nmos[ids] + @n.xdut.xtail.xml11.nsg13_lv_nmos[ids] + @n.xdut.xtail.xml12.nsg13_lv_nmos[ids] + @n.xdut.xtail.xml13.nsg13_lv_nmos[ids] + @n.xdut.xtail.xml14.nsg13_lv_nmos[ids] + @n.xdut.xtail.xmlb1.nsg13_lv_nmos[ids] + @n.xdut.xtail.xmlb2.nsg13_lv_nmos[ids] + @n.xdut.xtail.xmlb3.nsg13_lv_nmos[ids] + @n.xdut.xtail.xmlb4.nsg13_lv_nmos[ids] + @n.xdut.xtail.xmlb5.nsg13_lv_nmos[ids] + @n.xdut.xtail.xmlb6.nsg13_lv_nmos[ids] + @n.xdut.xtail.xmlb7.nsg13_lv_nmos[ids] + @n.xdut.xtail.xmlb8.nsg13_lv_nmos[ids] + @n.xdut.xtail.xmlb9.nsg13_lv_nmos[ids] + @n.xdut.xtail.xmlb10.nsg13_lv_nmos[ids] + @n.xdut.xtail.xmlb11.nsg13_lv_nmos[ids] + @n.xdut.xtail.xmlb12.nsg13_lv_nmos[ids]
let xp = v(xdut.xseries.xp)
let xn = v(xdut.xseries.xn)
let stress_coarse_a = v(xdut.xcoarse.sa0) - v(xdut.xcoarse.d0)
let stress_coarse_b = v(xdut.xcoarse.sb0) - v(xdut.xcoarse.d0)
let stress_series = v(xdut.xseries.sp0) - v(xdut.xseries.d0)
let change = time * 0 + tchange

* write the waveforms for the figures
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(lp) v(ln) v(outp) v(outn) i(vdd) itail xp xn stress_coarse_a stress_coarse_b stress_series change
.endc
.end
