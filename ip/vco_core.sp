* Complementary cross-coupled core
.subckt vco_core LP LN TAIL VDD VSS
* NMOS pair: L = 0.3 um gives the most current per width at slow_cold, where the threshold rises at
* shorter L; 80 um with the PMOS below passes 0.9 mA through the stack at slow_cold, 7.3 mS a device
XMN1 LP LN TAIL VSS sg13_lv_nmos w=80u l=0.3u ng=40 as=16.1p ad=15.2p ps=102.7u pd=95.2u
XMN2 LN LP TAIL VSS sg13_lv_nmos w=80u l=0.3u ng=40 as=16.1p ad=15.2p ps=102.7u pd=95.2u

* PMOS pair: the weaker device at slow_cold (1.9 uA/um at 0.55 V against the NMOS's 14.7), so 2.7x
* the N width; band 15 needs this gm to start within 20 ns at slow_cold
XMP1 LP LN VDD VDD sg13_lv_pmos w=216u l=0.2u ng=108 as=41.9p ad=40.9p ps=265u pd=256.5u
XMP2 LN LP VDD VDD sg13_lv_pmos w=216u l=0.2u ng=108 as=41.9p ad=40.9p ps=265u pd=256.5u
.ends vco_core
