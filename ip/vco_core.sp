* Complementary cross-coupled core
.subckt vco_core LP LN TAIL VDD VSS
* NMOS pair: L = 0.3 um gives the most current per width at slow_cold, where the threshold rises at
* shorter L; 80 um with the PMOS below passes 0.9 mA through the stack at slow_cold, 7.3 mS a device
XMN1 LP LN TAIL VSS sg13_lv_nmos w=80u l=0.3u ng=40 as=16.1p ad=15.2p ps=102.7u pd=95.2u
XMN2 LN LP TAIL VSS sg13_lv_nmos w=80u l=0.3u ng=40 as=16.1p ad=15.2p ps=102.7u pd=95.2u

* PMOS pair: the weaker device at slow_cold (1.9 uA/um at 0.55 V against the NMOS's 14.7), so 2.7x
* the N width. Its n-well sits on NWB, below VDD, because the stack's thresholds took the whole
* 1.08 V at the slow corners and band 15 started in over 25 ns at ss, 1.08 V, 85 C.
XMP1 LP LN VDD NWB sg13_lv_pmos w=216u l=0.2u ng=108 as=41.9p ad=40.9p ps=265u pd=256.5u
XMP2 LN LP VDD NWB sg13_lv_pmos w=216u l=0.2u ng=108 as=41.9p ad=40.9p ps=265u pd=256.5u

* forward-bias the PMOS well
* A wide PMOS diode at a fraction of a microamp drops 0.21 V at fast_hot, 0.34 V at typical and 0.46 V
* at -40 C, so the bias is least where the junctions leak most. The well's own leakage only raises NWB.
XMWB NWB NWB VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=24u pd=24u  $ deep subthreshold, in a well of its own at VDD
XMWS NWB VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ sub-microamp sink
XCWB NWB VDD cap_cmim w=10u l=10u  $ 0.15 pF, holds the well to VDD at the oscillation's common-mode harmonics
.ends vco_core
