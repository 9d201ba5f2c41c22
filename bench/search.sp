Masvarel band search by the control logic with the transistor VCO, for 4.9 GHz at tail code 4
.include ../ip/masvarel_vco.sp
.include div2_load.sp
.include stimulus.sp
.include pins_ctrl.sp
.param kick=0.45
.param band=8 trim=4 band2=8 trim2=4

* Search once both loads are done. CTRL stays at the bench source's 0.6 V, so both counts of a
* band read the same frequency and the hold's two levels are not exercised here.
.param tsearch=60n

.control
set num_threads=1
option method=gear

* run the whole search (558 reference cycles at WINDOW 32, to 5.65 us) and 150 ns after it, keeping the last 100 ns
save v(lp) v(ln) v(b0) v(b1) v(b2) v(b3) v(busyout) v(holdout)
tran 4p 5.8u 5.7u 4p

* write the tank, the band pins and the logic's busy and hold
set wr_singlescale
set wr_vecnames
wrdata search.txt v(lp) v(ln) v(b0) v(b1) v(b2) v(b3) v(busyout) v(holdout)
.endc
.end
