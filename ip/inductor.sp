* Tank inductor model
.subckt inductor LP LN VSS
* 1.0 nH with series and parallel loss, each Q = 24 at 4.9 GHz, so Q = 12 over 4.5 to 5.35 GHz
L1 LP mid 1.0n
R1 mid LN 1.28
R2 LP LN 739
* shield and underpass capacitance
C1 LP VSS 20f
C2 LN VSS 20f
.ends inductor
