* Coarse band capacitor array
.subckt vco_coarse LP LN B0 B1 B2 B3 VDD VSS

* off-state rail for the switch nodes
XOFF VOFF VDD VSS vco_coarse_voff

* set the top band
* The pair is placed with swapped plates so that LP and LN see the same plate parasitics.
XCB1 LP LN cap_cmim w=3.3u l=3.3u  $ 17 fF each: the centring trim, kept small so that extraction's wiring can be taken from it
XCB2 LN LP cap_cmim w=3.3u l=3.3u

* buffer the band bits
XD0 B0 D0 VDD VSS vco_coarse_driver
XD1 B1 D1 VDD VSS vco_coarse_driver
XD2 B2 D2 VDD VSS vco_coarse_driver
XD3 B3 D3 VDD VSS vco_coarse_driver

* switch one unit for bit 0
XU0 LP LN D0 VOFF VDD VSS SA0 SB0 vco_coarse_cell

* switch two units for bit 1
XU1 LP LN D1 VOFF VDD VSS SA1 SB1 vco_coarse_cell
XU2 LP LN D1 VOFF VDD VSS SA2 SB2 vco_coarse_cell

* switch four units for bit 2
XU3 LP LN D2 VOFF VDD VSS SA3 SB3 vco_coarse_cell
XU4 LP LN D2 VOFF VDD VSS SA4 SB4 vco_coarse_cell
XU5 LP LN D2 VOFF VDD VSS SA5 SB5 vco_coarse_cell
XU6 LP LN D2 VOFF VDD VSS SA6 SB6 vco_coarse_cell

* switch eight units for bit 3
XU7 LP LN D3 VOFF VDD VSS SA7 SB7 vco_coarse_cell
XU8 LP LN D3 VOFF VDD VSS SA8 SB8 vco_coarse_cell
XU9 LP LN D3 VOFF VDD VSS SA9 SB9 vco_coarse_cell
XU10 LP LN D3 VOFF VDD VSS SA10 SB10 vco_coarse_cell
XU11 LP LN D3 VOFF VDD VSS SA11 SB11 vco_coarse_cell
XU12 LP LN D3 VOFF VDD VSS SA12 SB12 vco_coarse_cell
XU13 LP LN D3 VOFF VDD VSS SA13 SB13 vco_coarse_cell
XU14 LP LN D3 VOFF VDD VSS SA14 SB14 vco_coarse_cell
.ends vco_coarse

* Coarse unit cell
* A and B are ports so that each unit's switch nodes keep one name in the schematic and the layout.
.subckt vco_coarse_cell LP LN ON VOFF VDD VSS A B

* couple to the tank
* The bottom plate (MINUS) faces the tank, so the switch nodes keep the smaller top-plate parasitic.
XCA A LP cap_cmim w=7.8u l=7.8u  $ 93 fF, 46 fF differential when on: on/off ratio at least 4 on the layout, and a frequency ratio near 1.25
XCB B LN cap_cmim w=7.8u l=7.8u

* short A to B when on
XMS A ON B VSS sg13_lv_nmos w=24u l=0.13u ng=5 as=5.28p ad=5.28p ps=31u pd=31u  $ 26 Ohm, array loss under 0.2 mS at band 8, five fingers so that A and B see equal junctions

* hold A and B at VSS when on
* With the switch on, A and B sit at its midpoint and swing about 2% of the tank, so these can be
* short: 0.15u/10u (over 150 kOhm) left A near 1 V for tens of ns after a band change, the switch
* stayed half on and the oscillation died at slow_cold (startup bench). Off, they see no gate drive.
XMNA A ON VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ about 8 kOhm: A settles in about 1 ns, loss equal to over 5 MOhm across the tank
XMNB B ON VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold A and B at VOFF when off
* These see the whole swing of A and B, so their length sets most of the bias loss. Off, the switch's
* gate sits at VSS while A and B ride the tank swing above their bias: from VDD that reached 1.59 V at
* ff, 1.32 V, -40 C, over the kit's 1.5 V for LV devices, so they rest near VDD - 0.4 V instead.
XMPA A ON VOFF VDD sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ about 340 kOhm, short enough to add little to A
XMPB B ON VOFF VDD sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends vco_coarse_cell

* Coarse bit buffer
.subckt vco_coarse_driver IN OUT VDD VSS

* invert the bit
XMN1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small load on the control logic
XMP1 MID IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive the unit gates
XMN2 OUT MID VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ eight 24 um switches settle within a few ns
XMP2 OUT MID VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends vco_coarse_driver

* Off-state rail, about one PMOS threshold below VDD
.subckt vco_coarse_voff VOFF VDD VSS

* drop a threshold from VDD
XMD VOFF VOFF VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 0.4 V at a microamp

* sink a microamp
XMS VOFF VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long, so the rail costs almost no current

* decouple the rail
* The pull-ups on A and B swing in opposite phase, so the rail carries only their mismatch.
XCD VOFF VSS cap_cmim w=8u l=8u  $ 0.1 pF
.ends vco_coarse_voff
