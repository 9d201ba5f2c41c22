* Coarse band capacitor array
.subckt vco_coarse LP LN B0 B1 B2 B3 VDD VSS

* set the top band
* The pair is placed with swapped plates so that LP and LN see the same plate parasitics.
XCB1 LP LN cap_cmim w=5.5u l=5.5u  $ 46 fF each: sets band 8 near 4.9 GHz at typical with the core's own capacitance
XCB2 LN LP cap_cmim w=5.5u l=5.5u

* buffer the band bits
XD0 B0 D0 VDD VSS vco_coarse_driver
XD1 B1 D1 VDD VSS vco_coarse_driver
XD2 B2 D2 VDD VSS vco_coarse_driver
XD3 B3 D3 VDD VSS vco_coarse_driver

* estimate drive line wiring
* These plain capacitors stand in for each drive line's routing across its cells.
CW0 D0 VSS 2f
CW1 D1 VSS 3f
CW2 D2 VSS 5f
CW3 D3 VSS 8f

* switch one unit for bit 0
XU0 LP LN D0 VDD VSS vco_coarse_cell

* switch two units for bit 1
XU1 LP LN D1 VDD VSS vco_coarse_cell
XU2 LP LN D1 VDD VSS vco_coarse_cell

* switch four units for bit 2
XU3 LP LN D2 VDD VSS vco_coarse_cell
XU4 LP LN D2 VDD VSS vco_coarse_cell
XU5 LP LN D2 VDD VSS vco_coarse_cell
XU6 LP LN D2 VDD VSS vco_coarse_cell

* switch eight units for bit 3
XU7 LP LN D3 VDD VSS vco_coarse_cell
XU8 LP LN D3 VDD VSS vco_coarse_cell
XU9 LP LN D3 VDD VSS vco_coarse_cell
XU10 LP LN D3 VDD VSS vco_coarse_cell
XU11 LP LN D3 VDD VSS vco_coarse_cell
XU12 LP LN D3 VDD VSS vco_coarse_cell
XU13 LP LN D3 VDD VSS vco_coarse_cell
XU14 LP LN D3 VDD VSS vco_coarse_cell
.ends vco_coarse

* Coarse unit cell
.subckt vco_coarse_cell LP LN ON VDD VSS

* couple to the tank
* The bottom plate (MINUS) faces the tank, so the switch nodes keep the smaller top-plate parasitic.
XCA A LP cap_cmim w=6.1u l=6.1u  $ 57 fF, 28 fF differential when on
XCB B LN cap_cmim w=6.1u l=6.1u

* short A to B when on
XMS A ON B VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  $ 26 Ohm, array loss under 0.2 mS at band 8; off state keeps on/off above 4

* hold A and B at VSS when on
* With the switch on, A and B sit at its midpoint and swing about 2% of the tank, so these can be
* short: 0.15u/10u (over 150 kOhm) left A near 1 V for tens of ns after a band change, the switch
* stayed half on and the oscillation died at slow_cold (startup bench). Off, they see no gate drive.
XMNA A ON VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ about 8 kOhm: A settles in about 1 ns, loss equal to over 5 MOhm across the tank
XMNB B ON VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold A and B at VDD when off
* These see the whole swing of A and B, so their length sets most of the bias loss.
XMPA A ON VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ about 340 kOhm, short enough to add little to A
XMPB B ON VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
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
