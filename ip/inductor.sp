* Tank inductor model
.subckt inductor LP LN VSS
* 0.79 nH with series and parallel loss, each Q = 24 at 4.9 GHz, so Q = 12 over the tuning range
* 1.0 nH put the extracted range at 4.0 to 5.0 GHz: the core and the arrays' fixed capacitance
* is larger than the plan's estimate, and 0.79 nH centres band 8 on 4.9 GHz.
L1 LP mid 0.79n
R1 mid LN 1.01
R2 LP LN 584
* shield and underpass capacitance
C1 LP VSS 20f
C2 LN VSS 20f
.ends inductor
