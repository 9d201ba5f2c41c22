* two cells with a MIM and a switch, written for the wiring resistance test
.subckt unit LP LN ON VSS
X0 A LP cap_cmim w=7.8u l=7.8u
X1 B LN cap_cmim w=7.8u l=7.8u
XM0 A ON B VSS sg13_lv_nmos w=4.8u as=1p ad=1p ps=5u pd=5u l=0.13u ng=1 m=5 pre_layout=0
Cw0 A B 1f
.ends unit
.subckt other LP LN
X0 LP LN cap_cmim w=3u l=3u
.ends other
