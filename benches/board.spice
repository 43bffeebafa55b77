* Off-chip tank: 0603CS-R18 inductor, bond wires and pads

* ind_scale and ind_rloss must come from the corner as global .param lines.
* They get no default here, so that a deck without them stops with
* "Undefined parameter" instead of running silently at typical.

* Rvar is k * sqrt(f) at the fixed frequency freq, not at the simulated one,
* because a transient cannot follow a frequency-dependent resistor. Set freq
* on the instance (from a global param if you like) when you run far from 403.5 MHz.

* inductor, reference paper figure 1
.subckt ind_0603cs_r18 p n freq=403.5e6
.param l=179n c1=61f r1=33 r2=50m k=3.87e-4

* series branch
lmain p n1 {l * ind_scale}
* ind_rloss shares R2's resistor because ngspice warns on a 0 ohm one
rseries n1 n2 {r2 + ind_rloss}
rvar n2 n {k * sqrt(freq)}

* winding capacitance
cwinding p n3 {c1}
rwinding n3 n {r1}
.ends

* tank path between the VCO's tank ports
.subckt board_tank outp outn vss freq=403.5e6
.param bond=1n pad=250f

* pads
cpadp outp vss {pad}
cpadn outn vss {pad}

* bond wires and inductor
lbondp outp coilp {bond}
xcoil coilp coiln ind_0603cs_r18 freq={freq}
lbondn coiln outn {bond}
.ends
