* Tank inductor model
.subckt inductor LP LN VSS
* 0.776 nH with series and parallel loss, each Q = 24 at 4.9 GHz, so Q = 12 over the tuning range
* 0.776 nH centres band 8 on 4.9 GHz at CTRL 0.6 V on the extracted cells.
L1 LP mid 0.776n
R1 mid LN 0.9955
R2 LP LN 573.4
* shield and underpass capacitance
C1 LP VSS 20f
C2 LN VSS 20f
.ends inductor
