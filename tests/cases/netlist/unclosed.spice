* a subcircuit that never ends
.subckt top vdd vss a
XM1 a vdd vss vss sg13_lv_nmos w=1u l=1u
