* a small extracted netlist in the form that signoff extract writes: one phase line in two pieces,
* its gate, and a neighbour; the wire on ph_0 is 0.5f + 1.25f + 2e-16 + 0.05p = 52.45 fF
.subckt small ph_0 ph_1 bb_0 vss
X1 bb_0 ph_0__label1xt0 m_p vss sg13_lv_nmos w=2.18u l=0.13u
Rw0 ph_0 ph_0__label1xt0 25.3
Cw0 ph_0 vss 0.5f
Cw1 ph_0__label1xt0 vss 1.25f
Cw2 ph_0__label1xt0 ph_1 2e-16
Cw3 bb_0 ph_0 0.05p
Cw4 ph_0 ph_0__label1xt0 3f
Cw5 ph_1 vss 7f
.ends small
