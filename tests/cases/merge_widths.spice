* fingers of unequal width on one net pair, written for the finger merge test
.subckt widths A G VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.3u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.3u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
.ends widths
