* Code pins through the control logic
* rtl/vco_ctrl.sv runs in Icarus (d_cosim, built by make cosim) and drives every code pin and EN
* through kit buffers. Its reference domain leaves reset at the second reference edge, takes the
* codes at the third (tload) and raises EN at the fourth (ten). A second load at tchange moves
* the running oscillator to the second code.

* codes: the deck sets band and trim, then band2 and trim2
.param tref=10n tedge=50p tload={tedge+2*tref} ten={tedge+3*tref+50p} tchange={tedge+5*tref}

* reference clock at 100 MHz, the fastest the logic is timed for, with 20 ps edges
VREF refin 0 PULSE(0 {vdd} {tedge-10p} 20p 20p {tref/2-20p} {tref})

* reset released before the first edge, enable and two load pulses
VRST rstin 0 PWL(0 0 20p 0 40p {vdd})
VENS enablein 0 {vdd}
VLOAD loadin 0 PWL(0 0 {tload-tref/2} 0 {tload-tref/2+20p} {vdd} {tload+tref/2} {vdd} {tload+tref/2+20p} 0
+ {tchange-tref/2} 0 {tchange-tref/2+20p} {vdd} {tchange+tref/2} {vdd} {tchange+tref/2+20p} 0)

* band search from tsearch (the deck sets it)
VSEARCH searchin 0 PWL(0 0 {tsearch} 0 {tsearch+20p} {vdd})

* FDIV from the synthesizer's divider chain: OUTP divided by 32 in five toggle stages
AVCO [outp] [dvco] ctrl_in
ADIV1 ddiv1n dvco null null ddiv1 ddiv1n divide
ADIV2 ddiv2n ddiv1 null null ddiv2 ddiv2n divide
ADIV3 ddiv3n ddiv2 null null ddiv3 ddiv3n divide
ADIV4 ddiv4n ddiv3 null null ddiv4 ddiv4n divide
ADIV5 ddiv5n ddiv4 null null ddiv5 ddiv5n divide
.model divide d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0

* band and trim inputs, each bit stepping from the first code to the second between the loads
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
VSB0 sb0in 0 PWL(0 {bit(band,0)*vdd} {tchange-tref} {bit(band,0)*vdd} {tchange-tref+20p} {bit(band2,0)*vdd})
VSB1 sb1in 0 PWL(0 {bit(band,1)*vdd} {tchange-tref} {bit(band,1)*vdd} {tchange-tref+20p} {bit(band2,1)*vdd})
VSB2 sb2in 0 PWL(0 {bit(band,2)*vdd} {tchange-tref} {bit(band,2)*vdd} {tchange-tref+20p} {bit(band2,2)*vdd})
VSB3 sb3in 0 PWL(0 {bit(band,3)*vdd} {tchange-tref} {bit(band,3)*vdd} {tchange-tref+20p} {bit(band2,3)*vdd})
VST0 st0in 0 PWL(0 {bit(trim,0)*vdd} {tchange-tref} {bit(trim,0)*vdd} {tchange-tref+20p} {bit(trim2,0)*vdd})
VST1 st1in 0 PWL(0 {bit(trim,1)*vdd} {tchange-tref} {bit(trim,1)*vdd} {tchange-tref+20p} {bit(trim2,1)*vdd})
VST2 st2in 0 PWL(0 {bit(trim,2)*vdd} {tchange-tref} {bit(trim,2)*vdd} {tchange-tref+20p} {bit(trim2,2)*vdd})

* logic: inputs sampled at half the supply, outputs with 20 ps edges into kit buffers
ACTRLIN [refin rstin loadin enablein searchin st2in st1in st0in sb3in sb2in sb1in sb0in]
+ [dref drst dload denable dsearch dst2 dst1 dst0 dsb3 dsb2 dsb1 dsb0] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ACTRL [dref drst ddiv5 dload denable dsearch dst2 dst1 dst0 dsb3 dsb2 dsb1 dsb0]
+ [den dhold dhigh dbusy dt2 dt1 dt0 db3 db2 db1 db0] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/vco_ctrl.vvp"] delay=1p
ACTRLOUT [den dhold dhigh dbusy dt2 dt1 dt0 db3 db2 db1 db0] [enin holdout highout busyout t2in t1in t0in b3in b2in b1in b0in] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
RHOLD holdout 0 1meg
RHIGH highout 0 1meg
RBUSY busyout 0 1meg

* kit buffers onto the macro's pins
XBEN en enin vdig 0 sg13g2_buf_1
XBB0 b0 b0in vdig 0 sg13g2_buf_1
XBB1 b1 b1in vdig 0 sg13g2_buf_1
XBB2 b2 b2in vdig 0 sg13g2_buf_1
XBB3 b3 b3in vdig 0 sg13g2_buf_1
XBT0 t0 t0in vdig 0 sg13g2_buf_1
XBT1 t1 t1in vdig 0 sg13g2_buf_1
XBT2 t2 t2in vdig 0 sg13g2_buf_1
