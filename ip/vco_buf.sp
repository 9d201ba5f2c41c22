* vco_buf
.subckt vco_buf IN OUT VDD VSS
Xamp IN OUT X X VDD VSS vco_buf_amp
.ends vco_buf

* The amplifier is a cell of its own so that the bias loop can be opened between X and FB
* in bench/bufloop.sp. The buffer joins the two nodes.
.subckt vco_buf_amp IN OUT X FB VDD VSS

* couple the tank node
XC1 IN G cap_cmim w=12u l=12u  $ 0.22 pF, keeps 91% of the tank swing against the 20 fF gate, and halves the bias recharge after EN

* self-biased first inverter
XMP1 X G VDD VDD sg13_lv_pmos w=9.4u l=0.13u ng=2 as=1.598p ad=1.598p ps=10.3u pd=10.3u  $ 1.5 x N puts the trip point where slow_cold switches best
XMN1 X G VSS VSS sg13_lv_nmos w=6.3u l=0.13u ng=2 as=1.071p ad=1.071p ps=7.18u pd=7.18u  $ gain into stage 2 at slow_cold, where 0.3 V a side must still give 90% of VDD
* EN drops the tank's common mode by 0.45 V and G follows through XC1; with 0.15u/1u here and 0.39 pF the bias
* took over 25 ns to return at slow_cold (osc bench). Four times the conductance, about 25 kOhm at typical, costs
* near 3% of the tank's Q through the Miller-reduced load R/(1+A) on each side.
XMF FB VDD G VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ about 25 kOhm at typical

* drive the divider
XMP2 OUT X VDD VDD sg13_lv_pmos w=4.6u l=0.13u ng=2 as=0.782p ad=0.782p ps=6.28u pd=6.28u  $ P/N 2: with 1.5 the output stopped 0.17 V short of VDD at 4.9 GHz in the osc bench
XMN2 OUT X VSS VSS sg13_lv_nmos w=2.3u l=0.13u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u  $ fanout about 1 from the first stage into 10 fF of divider clock gates

* estimate wiring
* These plain capacitors to VSS stand in for the routing from the tank and to the divider.
CWIN IN VSS 2f
CWOUT OUT VSS 3f
.ends vco_buf_amp
