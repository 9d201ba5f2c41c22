* vco_buf
.subckt vco_buf IN OUT VDD VSS
Xamp IN OUT X X VDD VSS vco_buf_amp
.ends vco_buf

* The amplifier is a cell of its own so that the bias loop can be opened between X and FB
* in bench/bufloop.sp. The buffer joins the two nodes.
.subckt vco_buf_amp IN OUT X FB VDD VSS

* couple the tank node
XC1 IN G cap_cmim w=12u l=12u  $ 0.22 pF, keeps 86% of the tank swing against the 35 fF input, and halves the bias recharge after EN

* self-biased first inverter
XMP1 X G VDD VDD sg13_lv_pmos w=18.8u l=0.13u ng=4 as=2.40p ad=2.40p ps=21.2u pd=21.2u  $ P/N 1.5 sets the trip point that the feedback device holds G and X at
XMN1 X G VSS VSS sg13_lv_nmos w=12.6u l=0.13u ng=4 as=1.61p ad=1.61p ps=15.0u pd=15.0u  $ twice the 6.3u that gave 75% of VDD at slow_cold: 96% with 0.3 V a side (buf_tran)
* EN drops the tank's common mode by 0.45 V and G follows through XC1; with 0.15u/1u here and 0.39 pF the bias
* took over 25 ns to return at slow_cold (osc bench). Four times the conductance, about 25 kOhm at typical, costs
* near 3% of the tank's Q through the Miller-reduced load R/(1+A) on each side.
XMF FB VDD G VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ about 25 kOhm at typical

* drive the divider
XMP2 OUT X VDD VDD sg13_lv_pmos w=18.8u l=0.13u ng=4 as=2.40p ad=2.40p ps=21.2u pd=21.2u  $ P/N 2: with 1.5 the output stopped 0.17 V short of VDD at 4.9 GHz in the osc bench
XMN2 OUT X VSS VSS sg13_lv_nmos w=9.4u l=0.13u ng=2 as=1.60p ad=1.60p ps=11.2u pd=11.2u  $ slews the divider's gates and wires within 15% of a period at slow_cold

* estimate wiring
* These plain capacitors to VSS stand in for the routing from the tank and to the divider.
CWIN IN VSS 2f
CWOUT OUT VSS 3f
.ends vco_buf_amp
