* a MOS with its body left off
.subckt top vdd vss a b
XM1 a b vss sg13_lv_nmos w=1u l=1u
.ends
