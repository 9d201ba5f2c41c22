* Masvarel 5 GHz LC VCO
.include inductor.sp
.include vco_core.sp
.include vco_tail.sp
.include vco_coarse.sp
.include vco_series.sp
.include vco_buf.sp

.subckt masvarel_vco VDD VSS LP LN CTRL IREF EN B0 B1 B2 B3 T0 T1 T2 OUTP OUTN
xcore LP LN TAIL VDD VSS vco_core
xtail TAIL IREF EN T0 T1 T2 VDD VSS vco_tail
xcoarse LP LN B0 B1 B2 B3 VDD VSS vco_coarse
xseries LP LN CTRL B0 B1 B2 B3 VDD VSS vco_series
xbufp LP OUTP VDD VSS vco_buf
xbufn LN OUTN VDD VSS vco_buf

* tank and tail routing between blocks, estimated
CWP LP VSS 15f
CWN LN VSS 15f
CWT TAIL VSS 10f
.ends masvarel_vco
