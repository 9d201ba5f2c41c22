* Divide-by-two clock load
* A true-single-phase-clock flip-flop with its inverted output fed back to its data input.
* The clocked devices (XMP2, XMP3, XMN3, XMN4) are the load of one buffer; the rest of the
* stage sets their internal nodes.
.subckt div2_load IN VDD VSS

* sample data while the clock is low
XMP1 A D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stacked pair, twice the N width
XMP2 X IN A VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 X D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge and evaluate
XMP3 Y IN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN2 Y X B VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ stack must discharge Y within 60 ps at slow_cold
XMN3 B IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* latch the output
XMP4 D Y VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 D IN C VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN5 C Y VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
CD D VSS 2f  $ output wiring and the next stage
.ends div2_load
