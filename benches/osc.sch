v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO start-up: vdd ramps from 0 in 20 ns with en tied to it, code 4, zero tuning voltage, a 1 ns current kick across the tank} 0 -560 0 0 0.4 0.4 {}
C {vco.sym} 300 -300 0 0 {name=xvco}
C {lab_pin.sym} 220 -390 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -370 0 0 {name=l2 lab=0}
C {lab_pin.sym} 220 -350 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 220 -330 0 0 {name=l4 lab=outn}
C {lab_pin.sym} 220 -310 0 0 {name=l5 lab=tune_p}
C {lab_pin.sym} 220 -290 0 0 {name=l6 lab=tune_n}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=0}
C {lab_pin.sym} 220 -250 0 0 {name=l8 lab=0}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -210 0 0 {name=l10 lab=vdd}
C {devices/code_shown.sym} 0 -100 0 0 {name=bench only_toplevel=true value="
* supply ramps from 0 to the corner's value in 20 ns; en and b2 are tied to it (code 4)
vsupply vdd 0 pwl(0 0 20n \{vdd\})
* zero tuning voltage about a 0.6 V common mode, ramped with the supply as the loop filter's outputs would be
vtune_p tune_p 0 pwl(0 0 20n 0.6)
vtune_n tune_n 0 pwl(0 0 20n 0.6)
* off-chip tank: bond wires, pads and the 0603CS-R18 inductor
xtank outp outn 0 board_tank
* start: a 1 ns current pulse across the tank at the end of the ramp, about the tank's noise charge sqrt(kT C)
ikick outp outn pulse(0 60n 20n 0.1n 0.1n 1n 1)
.control
let period = 1 / 403.5e6
* 200 cycles: start-up takes about 40 and the measurement the last 100; the post script reads a dead start,
* or one that settles inside the last 100 cycles, as 100000 ns whatever the run's length
let cycles = 200
* 20 points a cycle: against 32 the frequency reads 0.4 % low and the run takes two thirds of the time
let step = period / 20
let stop = cycles * period
tran $&step $&stop 0 $&step
* greatest and least voltage at each time over every net on a transistor terminal, the varactor gates included
let top = v(outn)
let bottom = v(outn)
let top = (top + v(outp) + abs(top - v(outp))) / 2
let bottom = (bottom + v(outp) - abs(bottom - v(outp))) / 2
let top = (top + v(tune_n) + abs(top - v(tune_n))) / 2
let bottom = (bottom + v(tune_n) - abs(bottom - v(tune_n))) / 2
let top = (top + v(tune_p) + abs(top - v(tune_p))) / 2
let bottom = (bottom + v(tune_p) - abs(bottom - v(tune_p))) / 2
let top = (top + v(xvco.tail) + abs(top - v(xvco.tail))) / 2
let bottom = (bottom + v(xvco.tail) - abs(bottom - v(xvco.tail))) / 2
let top = (top + v(xvco.vmid) + abs(top - v(xvco.vmid))) / 2
let bottom = (bottom + v(xvco.vmid) - abs(bottom - v(xvco.vmid))) / 2
let top = (top + v(xvco.x2.bias) + abs(top - v(xvco.x2.bias))) / 2
let bottom = (bottom + v(xvco.x2.bias) - abs(bottom - v(xvco.x2.bias))) / 2
let top = (top + v(xvco.x2.en_b) + abs(top - v(xvco.x2.en_b))) / 2
let bottom = (bottom + v(xvco.x2.en_b) - abs(bottom - v(xvco.x2.en_b))) / 2
let top = (top + v(xvco.x2.rtop) + abs(top - v(xvco.x2.rtop))) / 2
let bottom = (bottom + v(xvco.x2.rtop) - abs(bottom - v(xvco.x2.rtop))) / 2
let top = (top + v(xvco.x3.bias_n) + abs(top - v(xvco.x3.bias_n))) / 2
let bottom = (bottom + v(xvco.x3.bias_n) - abs(bottom - v(xvco.x3.bias_n))) / 2
let top = (top + v(xvco.x3.bias_p) + abs(top - v(xvco.x3.bias_p))) / 2
let bottom = (bottom + v(xvco.x3.bias_p) - abs(bottom - v(xvco.x3.bias_p))) / 2
let top = (top + v(xvco.x3.gate_nn) + abs(top - v(xvco.x3.gate_nn))) / 2
let bottom = (bottom + v(xvco.x3.gate_nn) - abs(bottom - v(xvco.x3.gate_nn))) / 2
let top = (top + v(xvco.x3.gate_np) + abs(top - v(xvco.x3.gate_np))) / 2
let bottom = (bottom + v(xvco.x3.gate_np) - abs(bottom - v(xvco.x3.gate_np))) / 2
let top = (top + v(xvco.x3.gate_pn) + abs(top - v(xvco.x3.gate_pn))) / 2
let bottom = (bottom + v(xvco.x3.gate_pn) - abs(bottom - v(xvco.x3.gate_pn))) / 2
let top = (top + v(xvco.x3.gate_pp) + abs(top - v(xvco.x3.gate_pp))) / 2
let bottom = (bottom + v(xvco.x3.gate_pp) - abs(bottom - v(xvco.x3.gate_pp))) / 2
let top = (top + v(xvco.x4.bias0) + abs(top - v(xvco.x4.bias0))) / 2
let bottom = (bottom + v(xvco.x4.bias0) - abs(bottom - v(xvco.x4.bias0))) / 2
let top = (top + v(xvco.x4.bias1) + abs(top - v(xvco.x4.bias1))) / 2
let bottom = (bottom + v(xvco.x4.bias1) - abs(bottom - v(xvco.x4.bias1))) / 2
let top = (top + v(xvco.x4.bias2) + abs(top - v(xvco.x4.bias2))) / 2
let bottom = (bottom + v(xvco.x4.bias2) - abs(bottom - v(xvco.x4.bias2))) / 2
let top = (top + v(xvco.x4.dn0) + abs(top - v(xvco.x4.dn0))) / 2
let bottom = (bottom + v(xvco.x4.dn0) - abs(bottom - v(xvco.x4.dn0))) / 2
let top = (top + v(xvco.x4.dn1) + abs(top - v(xvco.x4.dn1))) / 2
let bottom = (bottom + v(xvco.x4.dn1) - abs(bottom - v(xvco.x4.dn1))) / 2
let top = (top + v(xvco.x4.dn2) + abs(top - v(xvco.x4.dn2))) / 2
let bottom = (bottom + v(xvco.x4.dn2) - abs(bottom - v(xvco.x4.dn2))) / 2
let top = (top + v(xvco.x4.dp0) + abs(top - v(xvco.x4.dp0))) / 2
let bottom = (bottom + v(xvco.x4.dp0) - abs(bottom - v(xvco.x4.dp0))) / 2
let top = (top + v(xvco.x4.dp1) + abs(top - v(xvco.x4.dp1))) / 2
let bottom = (bottom + v(xvco.x4.dp1) - abs(bottom - v(xvco.x4.dp1))) / 2
let top = (top + v(xvco.x4.dp2) + abs(top - v(xvco.x4.dp2))) / 2
let bottom = (bottom + v(xvco.x4.dp2) - abs(bottom - v(xvco.x4.dp2))) / 2
set wr_singlescale
set wr_vecnames
option numdgt = 7
wrdata osc.txt v(outp) v(outn) i(vsupply) v(vdd) top bottom
.endc
"}
