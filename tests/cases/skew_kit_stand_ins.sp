* ideal stand-ins for the kit's devices, written for the skew bench tests
.subckt cap_cmim a b w=1u l=1u
C1 a b {1.5e-3*w*l}
.ends cap_cmim
.subckt rppd a b s w=1u l=1u
R1 a b 1k
.ends rppd
.subckt sg13g2_buf_1 x a vdd vss
E1 x 0 a 0 1
.ends sg13g2_buf_1
