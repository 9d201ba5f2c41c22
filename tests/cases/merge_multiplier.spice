* finger with a multiplier, written for the finger merge test
.subckt multiplied A G VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u m=2
.ends multiplied
