* Tail mirror with trim and enable
.subckt vco_tail TAIL IREF EN T0 T1 T2 VDD VSS
* reference diode at 100 uA
XMD IREF IREF VSS VSS sg13_lv_nmos w=4.8u l=0.3u ng=1 as=1.63p ad=1.63p ps=10.3u pd=10.3u  $ 0.69 of a leg: 146 uA a unit, tail code 3 near 0.6 V at typical

* bias line filter: tau = C / gm_diode near 1 ns with the legs' gates included
XCB IREF VSS cap_cmim w=24u l=24u

* enable and trim decode: leg k is on when EN and Tk are both high
XMI1 ENB EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives the 48 um gate switches within 0.2 ns
XMI2 ENB EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMI3 EN8 ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI4 EN8 ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA01 NK0 EN MK0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA02 MK0 T0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA03 NK0 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA04 NK0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA05 EK0 NK0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA06 EK0 NK0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA11 NK1 EN MK1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA12 MK1 T1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA13 NK1 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA14 NK1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA15 EK1 NK1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA16 EK1 NK1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA21 NK2 EN MK2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA22 MK2 T2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA23 NK2 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA24 NK2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA25 EK2 NK2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA26 EK2 NK2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate switches: a transmission gate to the bias line and a pull-down, so no switch carries tail current
* The bias sits mid-rail, so at 1.08 V and -40 C both halves of each gate are near threshold and are made wide:
* with 6u/12u on G8 the legs' gates, kicked through C_gd when the tank starts, relaxed with tau near 5 ns at
* slow_cold (osc bench, 41 ns probe); four times wider brings tau near 1.2 ns, inside R1's 1.5 ns.
XMSG81 G8 EN8 IREF VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=25.4u pd=13.4u
XMSG82 G8 ENB IREF VDD sg13_lv_pmos w=48u l=0.13u ng=8 as=10.2p ad=8.16p ps=40.1u pd=26.7u
XMSG83 G8 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSG41 G4 EK2 IREF VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.4u pd=12.8u
XMSG42 G4 NK2 IREF VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=25.4u pd=13.4u
XMSG43 G4 NK2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSG21 G2 EK1 IREF VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.4u pd=12.8u
XMSG22 G2 NK1 IREF VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=25.4u pd=13.4u
XMSG23 G2 NK1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSG11 G1 EK0 IREF VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.4u pd=12.8u
XMSG12 G1 NK0 IREF VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=25.4u pd=13.4u
XMSG13 G1 NK0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* legs of 8, 4, 2 and 1 units, each unit its own instance for mismatch; L = 0.3 um keeps V_DS(sat) near 0.15 V
XML1 TAIL G8 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML2 TAIL G8 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML3 TAIL G8 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML4 TAIL G8 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML5 TAIL G8 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML6 TAIL G8 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML7 TAIL G8 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML8 TAIL G8 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML9 TAIL G4 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML10 TAIL G4 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML11 TAIL G4 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML12 TAIL G4 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML13 TAIL G2 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML14 TAIL G2 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XML15 TAIL G1 VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u

* boost the start
* Band 15 at tail code 0 grew too slowly for 20 ns at ss, 1.08 V, 85 C on the extracted tank. Twelve more
* units run from EN until TM, charged through a long PMOS, passes the NOR's threshold: about 6 ns at
* typical and 11 ns at the slow corners. The NOR holds them off in standby and after the boost.
XMT1 TM ENB VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ a few microamps into 38 fF
XMT2 TM ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCT TM VSS cap_cmim w=5u l=5u
XMB1 NB1 ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2 BST TM NB1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB3 BST ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB4 BST TM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB5 BSTB BST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB6 BSTB BST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSGB1 GB BST IREF VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.4u pd=12.8u
XMSGB2 GB BSTB IREF VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=25.4u pd=13.4u
XMSGB3 GB BSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLB1 TAIL GB VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XMLB2 TAIL GB VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XMLB3 TAIL GB VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XMLB4 TAIL GB VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XMLB5 TAIL GB VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XMLB6 TAIL GB VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XMLB7 TAIL GB VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XMLB8 TAIL GB VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XMLB9 TAIL GB VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XMLB10 TAIL GB VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XMLB11 TAIL GB VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XMLB12 TAIL GB VSS VSS sg13_lv_nmos w=7u l=0.3u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u

* hold the tank at its running common mode while EN is low
* With the tail off the tank sat near VDD, and at EN its common mode fell 0.45 V through about 2 pF a side
* while the tank lost 90% of its 1 mV start. This device keeps the core conducting about 0.3 mA in standby,
* so the tank starts from its running bias. It is off while EN is high.
XKA TAIL ENB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias line and decode wiring, estimated
CW1 IREF VSS 15f
CW2 TAIL VSS 20f
.ends vco_tail
