* resistors only
.subckt top vdd vss a
XR1 vdd a vss rppd w=1e-6 l=20e-6
.ends
