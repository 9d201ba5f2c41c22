* Varactor with switched series coupling
.subckt vco_series LP LN CTRL B0 B1 B2 B3 VDD VSS

* buffer the band bits
XD0 B0 D0 VDD VSS vco_series_driver
XD1 B1 D1 VDD VSS vco_series_driver
XD2 B2 D2 VDD VSS vco_series_driver
XD3 B3 D3 VDD VSS vco_series_driver

* estimate drive line wiring
* These plain capacitors stand in for each drive line's routing to both sides.
CW0 D0 VSS 2f
CW1 D1 VSS 3f
CW2 D2 VSS 5f
CW3 D3 VSS 8f

* couple the varactors to the tank
XCBP XP LP cap_cmim w=18u l=18u  $ 489 fF, sets Kvco in band 0
XCBN XN LN cap_cmim w=18u l=18u

* hold X at VSS
* The hold must stay near 1 kOhm so that X settles within 2 ns of the enable step with every unit on.
XMHP XP VDD VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 1 kOhm, most of the array's loss
XMHN XN VDD VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tune against CTRL
XVP XP CTRL vco_series_varactor
XVN XN CTRL vco_series_varactor

* estimate X node wiring
* These plain capacitors stand in for the routing from the coupling units to each varactor.
CWP XP VSS 5f
CWN XN VSS 5f

* couple one unit a side for bit 0
XUP0 LP XP D0 VDD VSS vco_series_cell
XUN0 LN XN D0 VDD VSS vco_series_cell

* couple two units a side for bit 1
XUP1 LP XP D1 VDD VSS vco_series_cell
XUP2 LP XP D1 VDD VSS vco_series_cell
XUN1 LN XN D1 VDD VSS vco_series_cell
XUN2 LN XN D1 VDD VSS vco_series_cell

* couple four units a side for bit 2
XUP3 LP XP D2 VDD VSS vco_series_cell
XUP4 LP XP D2 VDD VSS vco_series_cell
XUP5 LP XP D2 VDD VSS vco_series_cell
XUP6 LP XP D2 VDD VSS vco_series_cell
XUN3 LN XN D2 VDD VSS vco_series_cell
XUN4 LN XN D2 VDD VSS vco_series_cell
XUN5 LN XN D2 VDD VSS vco_series_cell
XUN6 LN XN D2 VDD VSS vco_series_cell

* couple eight units a side for bit 3
XUP7 LP XP D3 VDD VSS vco_series_cell
XUP8 LP XP D3 VDD VSS vco_series_cell
XUP9 LP XP D3 VDD VSS vco_series_cell
XUP10 LP XP D3 VDD VSS vco_series_cell
XUP11 LP XP D3 VDD VSS vco_series_cell
XUP12 LP XP D3 VDD VSS vco_series_cell
XUP13 LP XP D3 VDD VSS vco_series_cell
XUP14 LP XP D3 VDD VSS vco_series_cell
XUN7 LN XN D3 VDD VSS vco_series_cell
XUN8 LN XN D3 VDD VSS vco_series_cell
XUN9 LN XN D3 VDD VSS vco_series_cell
XUN10 LN XN D3 VDD VSS vco_series_cell
XUN11 LN XN D3 VDD VSS vco_series_cell
XUN12 LN XN D3 VDD VSS vco_series_cell
XUN13 LN XN D3 VDD VSS vco_series_cell
XUN14 LN XN D3 VDD VSS vco_series_cell
.ends vco_series

* Series coupling unit, one side
.subckt vco_series_cell T X ON VDD VSS

* couple to the tank
XC S T cap_cmim w=3.3u l=3.3u  $ 17 fF, levels Kvco across the bands

* connect to X when on
XMS S ON X VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ about 150 Ohm, small against a 17 fF unit

* hold S at VDD when off
XMP S ON VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ about 340 kOhm, over 150 kOhm at every corner
.ends vco_series_cell

* Accumulation-mode varactor
* The bulk is CTRL in the schematic. The isolated p-well and its nBuLay are drawn in the layout.
.subckt vco_series_varactor G B

* tune from depletion towards flat band
XM B G B B sg13_lv_nmos w=220u l=0.5u ng=220 as=42.1p ad=41.8p ps=306.2u pd=303.6u  $ 350 to 880 fF over 0.2 to 1.0 V, 1 um fingers
.ends vco_series_varactor

* Series bit buffer
.subckt vco_series_driver IN OUT VDD VSS

* invert the bit
XMN1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small load on the control logic
XMP1 MID IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive the unit gates
XMN2 OUT MID VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ sixteen 4 um switches settle within a few ns
XMP2 OUT MID VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends vco_series_driver
