* two-device cell with split fingers, written for the finger merge test
.subckt pair A B G VDD VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X3 B A VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.2u pre_layout=0
X4 A B cap_cmim w=5u l=5u
Cw0 A VSS 1.5e-15
.ends pair
