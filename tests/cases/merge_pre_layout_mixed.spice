* fingers of one device with different pre_layout settings, written for the finger merge test
.subckt mixed A G VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=1
.ends mixed
