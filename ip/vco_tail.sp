* Tail mirror with trim and enable
.subckt vco_tail TAIL IREF EN T0 T1 T2 VDD VSS
* reference diode, about 80 uA of IREF after the two sinks below
XMD IREF IREF VSS VSS sg13_lv_nmos w=8.2u l=0.6u ng=1 as=2.79p ad=2.79p ps=17.1u pd=17.1u  $ 0.59 of a leg: about 146 uA a unit, tail code 4 near 0.6 V at typical

* compensate the reference for supply and temperature
* From 1.08 to 1.32 V the legs' drains follow VDD and their current rose 11%, while from -40 to 85 C
* the tank's loss took about 11% of the swing at a fixed current. These sinks take a share of IREF
* that rises with VDD and falls with temperature, so the swing trimmed at 27 C and 1.2 V holds.
XMBL IREF VDD VSS VSS sg13_lv_nmos w=0.5u l=3.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ triode, about 16 uA at typical, falls hot with mobility
XMVU VDD VDD VDIV VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ two long diodes hold VDIV near VDD / 2 on a fraction of a microamp
XMVL VDIV VDIV VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBV IREF VDIV VSS VSS sg13_lv_nmos w=0.45u l=1u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  $ near threshold, about 7 uA at typical, rises steeply with VDD

* boost line filter: tau = C / gm_diode near 1.2 ns with the boost legs' gates included
XCB IREF VSS cap_cmim w=24u l=24u

* enable and trim decode: leg k is on when EN and Tk are both high
XMI1 ENB EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2 ENB EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMI3 ENA ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives the 180 um drain switch within 0.5 ns
XMI4 ENA ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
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
XMA15 EK1 NK1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA16 EK1 NK1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA21 NK2 EN MK2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA22 MK2 T2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA23 NK2 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA24 NK2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA25 EK2 NK2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA26 EK2 NK2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* quiet bias line
* The legs' gates stay on BL, which sits behind a low-pass of XMRF and 10 pF, so the
* diode's flicker is filtered before the mirror multiplies it (the diode alone was 95% of the
* tail's 1 MHz noise). The bypass ties BL to IREF in standby, so BL is settled at EN; the legs'
* gate leakage through XMRF then moves it by a few mV over about a millisecond (tail_settle).
XMRF BL VSS IREF VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak inversion: high resistance, spread over the corners
XCQ BL VSS cap_cmim w=80u l=80u  $ 9.6 pF
XMRB1 BL ENB IREF VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, so opening it at EN moves BL little
XMRB2 BL ENA IREF VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* kick compensation
* When a group's drains rise from VSS at EN, its legs' channel charge kicks BL up by about 10% of
* the tail current, which XMRF would take milliseconds to drain. Each group's decode output falls
* at that moment, and a MIM sized with the group's gate area takes the charge back.
XCCA BL ENB cap_cmim w=6.6u l=6.6u
XCC2 BL NK2 cap_cmim w=3u l=3u
XCC1 BL NK1 cap_cmim w=2.1u l=2.1u
XCC0 BL NK0 cap_cmim w=1.5u l=1.5u

* drain switches: enable and trim connect leg groups to TAIL while the gates stay biased
* Each drops about 13 mV at its group current at slow_cold, where the legs have least headroom.
XMSA TAIL ENA DA VSS sg13_lv_nmos w=180u l=0.13u ng=30 as=32.64p ad=30.6p ps=22.2u pd=10.2u
XMS2 TAIL EK2 D2 VSS sg13_lv_nmos w=36u l=0.13u ng=6 as=8.16p ad=6.12p ps=14.72u pd=2.04u
XMS1 TAIL EK1 D1 VSS sg13_lv_nmos w=18u l=0.13u ng=3 as=4.08p ad=4.08p ps=13.36u pd=7.36u
XMS0 TAIL EK0 D0 VSS sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* legs of 10, 2, 1 and 1/2 units, each unit its own instance for mismatch
* 14/0.6 um: four times the gate area of 7/0.3 um for less than half the 1 MHz noise, same V_DS(sat).
* A trim step of half a unit, 4% of the swing, leaves room for the drift over supply and temperature.
XML1 DA BL VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XML2 DA BL VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XML3 DA BL VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XML4 DA BL VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XML5 DA BL VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XML6 DA BL VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XML7 DA BL VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XML8 DA BL VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XML9 DA BL VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XML10 DA BL VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XML11 D2 BL VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XML12 D2 BL VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XML13 D1 BL VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XML14 D0 BL VSS VSS sg13_lv_nmos w=7u l=0.6u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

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
XMLB1 TAIL GB VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XMLB2 TAIL GB VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XMLB3 TAIL GB VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XMLB4 TAIL GB VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XMLB5 TAIL GB VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XMLB6 TAIL GB VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XMLB7 TAIL GB VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XMLB8 TAIL GB VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XMLB9 TAIL GB VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XMLB10 TAIL GB VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XMLB11 TAIL GB VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XMLB12 TAIL GB VSS VSS sg13_lv_nmos w=14u l=0.6u ng=1 as=4.76p ad=4.76p ps=28.7u pd=28.7u

* hold the tank at its running common mode while EN is low
* With the tail off the tank sat near VDD, and at EN its common mode fell 0.45 V through about 2 pF a side
* while the tank lost 90% of its 1 mV start. This device keeps the core conducting about 0.3 mA in standby,
* so the tank starts from its running bias. It is off while EN is high.
XKA TAIL ENB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias line and decode wiring, estimated
CW1 IREF VSS 15f
CW2 TAIL VSS 20f
.ends vco_tail
