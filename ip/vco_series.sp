* Varactor with switched series coupling
.subckt vco_series LP LN CTRL B0 B1 B2 B3 VDD VSS

* off-state rail for the switch nodes
XOFF VOFF VDD VSS vco_series_voff

* buffer the band bits
XD0 B0 D0 VDD VSS vco_series_driver
XD1 B1 D1 VDD VSS vco_series_driver
XD2 B2 D2 VDD VSS vco_series_driver
XD3 B3 D3 VDD VSS vco_series_driver

* couple the varactors to the tank
XCBP XP LP cap_cmim w=21u l=21u  $ 665 fF, sets Kvco in band 0: the varactor's extracted gate wiring adds about 80 fF at X
XCBN XN LN cap_cmim w=21u l=21u

* hold X at VSS
* The hold must stay near 1 kOhm so that X settles within 2 ns of the enable step with every unit on.
XMHP XP VDD VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 1 kOhm, most of the array's loss
XMHN XN VDD VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tune against CTRL
XVP XP CTRL vco_series_varactor
XVN XN CTRL vco_series_varactor

* couple one unit a side for bit 0
XUP0 LP XP D0 VOFF VDD VSS SP0 vco_series_cell
XUN0 LN XN D0 VOFF VDD VSS SN0 vco_series_cell

* couple two units a side for bit 1
XUP1 LP XP D1 VOFF VDD VSS SP1 vco_series_cell
XUP2 LP XP D1 VOFF VDD VSS SP2 vco_series_cell
XUN1 LN XN D1 VOFF VDD VSS SN1 vco_series_cell
XUN2 LN XN D1 VOFF VDD VSS SN2 vco_series_cell

* couple four units a side for bit 2
XUP3 LP XP D2 VOFF VDD VSS SP3 vco_series_cell
XUP4 LP XP D2 VOFF VDD VSS SP4 vco_series_cell
XUP5 LP XP D2 VOFF VDD VSS SP5 vco_series_cell
XUP6 LP XP D2 VOFF VDD VSS SP6 vco_series_cell
XUN3 LN XN D2 VOFF VDD VSS SN3 vco_series_cell
XUN4 LN XN D2 VOFF VDD VSS SN4 vco_series_cell
XUN5 LN XN D2 VOFF VDD VSS SN5 vco_series_cell
XUN6 LN XN D2 VOFF VDD VSS SN6 vco_series_cell

* couple eight units a side for bit 3
XUP7 LP XP D3 VOFF VDD VSS SP7 vco_series_cell
XUP8 LP XP D3 VOFF VDD VSS SP8 vco_series_cell
XUP9 LP XP D3 VOFF VDD VSS SP9 vco_series_cell
XUP10 LP XP D3 VOFF VDD VSS SP10 vco_series_cell
XUP11 LP XP D3 VOFF VDD VSS SP11 vco_series_cell
XUP12 LP XP D3 VOFF VDD VSS SP12 vco_series_cell
XUP13 LP XP D3 VOFF VDD VSS SP13 vco_series_cell
XUP14 LP XP D3 VOFF VDD VSS SP14 vco_series_cell
XUN7 LN XN D3 VOFF VDD VSS SN7 vco_series_cell
XUN8 LN XN D3 VOFF VDD VSS SN8 vco_series_cell
XUN9 LN XN D3 VOFF VDD VSS SN9 vco_series_cell
XUN10 LN XN D3 VOFF VDD VSS SN10 vco_series_cell
XUN11 LN XN D3 VOFF VDD VSS SN11 vco_series_cell
XUN12 LN XN D3 VOFF VDD VSS SN12 vco_series_cell
XUN13 LN XN D3 VOFF VDD VSS SN13 vco_series_cell
XUN14 LN XN D3 VOFF VDD VSS SN14 vco_series_cell
.ends vco_series

* Series coupling unit, one side
* S is a port so that each unit's switch node keeps one name in the schematic and the layout.
.subckt vco_series_cell T X ON VOFF VDD VSS S

* couple to the tank
XC S T cap_cmim w=3.6u l=3.6u  $ 20 fF, levels Kvco across the bands with the wider coarse array

* connect to X when on
XMS S ON X VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ about 150 Ohm, small against a 17 fF unit

* hold S at VOFF when off
* From VDD the off switch's gate-to-S voltage passed the kit's 1.5 V at the fast, cold crossing.
XMP S ON VOFF VDD sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ about 340 kOhm, over 150 kOhm at every corner
.ends vco_series_cell

* Off-state rail, about one PMOS threshold below VDD
.subckt vco_series_voff VOFF VDD VSS

* drop a threshold from VDD
XMD VOFF VOFF VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 0.4 V at a microamp

* sink a microamp
XMS VOFF VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long, so the rail costs almost no current

* decouple the rail
* The P and N sides' pull-ups swing in opposite phase, so the rail carries only their mismatch.
XCD VOFF VSS cap_cmim w=8u l=8u  $ 0.1 pF
.ends vco_series_voff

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
