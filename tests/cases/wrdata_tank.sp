wrdata tank sample
* Differential 0.3 V sine at 5 GHz on lp and ln, and a 1 mA load on a 1.2 V supply.
vlp lp 0 sin(0.6 0.15 5e9 0 0 30)
vln ln 0 sin(0.6 -0.15 5e9 0 0 30)
vdd vdd 0 1.2
rload vdd 0 1.2k
.control
set wr_singlescale
set wr_vecnames
tran 10p 6n
wrdata wrdata_tank.txt v(lp) v(ln) i(vdd)
.endc
.end
