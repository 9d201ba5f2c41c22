* fingers in both orientations with unequal diffusions, written for the finger merge test
.subckt swapped A G VSS
X0 A G VSS VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.3u
X1 VSS G A VSS sg13_lv_nmos ad=5p pd=12u as=2p ps=6u w=2u l=0.3u
.ends swapped
