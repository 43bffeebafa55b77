* a subcircuit given one net too few
.subckt leaf a b c
XM1 a b c c sg13_lv_nmos w=1u l=1u
.ends
.subckt top vdd vss a
x1 a vss leaf
.ends
