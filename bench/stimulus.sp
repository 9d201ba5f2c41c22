* Bench stimulus for the whole VCO
* Every transient deck includes this file, then sets its codes with alter on the sources below.

* supplies: the macro on its own source, bench logic apart so that power is the macro's
VDD vdd 0 {vdd}
VDIG vdig 0 {vdd}

* reference current from the chip's bias, with a 200 kOhm output resistance
IREF vdd iref 100u
XRIREF vdd iref 0 rhigh w=0.5u l=70u

* enable: kit buffer from a 20 ps edge
VEN enin 0 PWL(0 0 {ten} 0 {ten+20p} {vdd})
XBEN en enin vdig 0 sg13g2_buf_1

* band and trim codes through kit buffers, static during a run (set by alterparam and reset)
.param b0=0 b1=0 b2=0 b3=0 t0=0 t1=0 t2=0
VB0 b0in b0step {b0*vdd}
VB1 b1in b1step {b1*vdd}
VB2 b2in b2step {b2*vdd}
VB3 b3in b3step {b3*vdd}

* band change while running: each bit steps by s0 to s3 at tband (none by default)
.param s0=0 s1=0 s2=0 s3=0 tband=1
VS0 b0step 0 PWL(0 0 {tband} 0 {tband+20p} {s0*vdd})
VS1 b1step 0 PWL(0 0 {tband} 0 {tband+20p} {s1*vdd})
VS2 b2step 0 PWL(0 0 {tband} 0 {tband+20p} {s2*vdd})
VS3 b3step 0 PWL(0 0 {tband} 0 {tband+20p} {s3*vdd})
VT0 t0in 0 {t0*vdd}
VT1 t1in 0 {t1*vdd}
VT2 t2in 0 {t2*vdd}
XBB0 b0 b0in vdig 0 sg13g2_buf_1
XBB1 b1 b1in vdig 0 sg13g2_buf_1
XBB2 b2 b2in vdig 0 sg13g2_buf_1
XBB3 b3 b3in vdig 0 sg13g2_buf_1
XBT0 t0 t0in vdig 0 sg13g2_buf_1
XBT1 t1 t1in vdig 0 sg13g2_buf_1
XBT2 t2 t2in vdig 0 sg13g2_buf_1

* control voltage through the loop filter's 1 kOhm and 20 pF
.param ctrl=0.6
VCTRL ctrlin 0 {ctrl}
XRCTRL ctrlin ctrl 0 rppd w=1u l=3.3u
XCCTRL ctrl 0 cap_cmim w=115u l=115u

* tank start: a 20 ps differential charge step through 2.2 fF at EN puts 1 mV across the tank with no inductor current
VKICK kick 0 PWL(0 0 {ten} 0 {ten+20p} {kick})
VKICKN kickn 0 PWL(0 0 {ten} 0 {ten+20p} {-kick})
XCKP kick lp cap_cmim w=1.2u l=1.2u
XCKN kickn ln cap_cmim w=1.2u l=1.2u

* device under test, its inductor, and the divide-by-two inputs on each output
XDUT vdd 0 lp ln ctrl iref en b0 b1 b2 b3 t0 t1 t2 outp outn masvarel_vco
XIND lp ln 0 inductor
XLOADP outp vdd 0 div2_load
XLOADN outn vdd 0 div2_load
