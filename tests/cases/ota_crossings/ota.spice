* ota, a stand-in for the extracted netlist
.subckt ota vdd vss inp inn outp outn vcm
R1 outp vcm 100k
R2 outn vcm 100k
.ends ota
