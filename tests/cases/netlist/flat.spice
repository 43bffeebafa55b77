* the same cell as one flat extraction
.subckt top vdd vss outp outn en
X0 outp outn tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 outn outp tail vss sg13_lv_nmos w=2u l=0.13u
X2 outp outn vdd vdd sg13_lv_pmos w=6u l=0.13u
X3 x2_bias x2_bias vss vss sg13_lv_nmos w=1u l=1u
X4 tail x2_bias vss vss sg13_lv_nmos w=9u l=1u
X5 vdd x2_bias vss rppd l=20u w=1u
X6 x2_en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
C0 outp outn 1p
.ends
