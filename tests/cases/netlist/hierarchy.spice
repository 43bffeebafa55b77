* two levels: a pair and a bias under one top cell, the body on ground
.subckt pair outp outn tail vdd vss
XMN1 outp outn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN2 outn outp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP1 outp outn vdd vdd sg13_lv_pmos w=6u l=0.13u
+ ng=1 m=1
.ends

.subckt bias en tail vdd vss
XM1 bias bias 0 vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 tail bias vss vss sg13_lv_nmos w=9u l=1u ng=1 m=1
XR1 vdd bias vss rppd w=1e-6 l=20e-6
XM3 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends

.subckt top vdd vss outp outn en
x1 outp outn tail vdd vss pair
x2 en tail vdd vss bias
C1 outp outn 1p
.ends
