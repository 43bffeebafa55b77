v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias resistors: resistance at 0.1 V across each} 0 -520 0 0 0.4 0.4 {}
C {bias_resistor_50k.sym} 300 -300 0 0 {name=x50k}
C {lab_pin.sym} 220 -320 0 0 {name=l1 lab=top_50k}
C {lab_pin.sym} 220 -300 0 0 {name=l2 lab=0}
C {lab_pin.sym} 220 -280 0 0 {name=l3 lab=0}
C {bias_resistor_5k.sym} 700 -300 0 0 {name=x5k}
C {lab_pin.sym} 620 -320 0 0 {name=l4 lab=top_5k}
C {lab_pin.sym} 620 -300 0 0 {name=l5 lab=0}
C {lab_pin.sym} 620 -280 0 0 {name=l6 lab=0}
C {devices/code_shown.sym} 0 -200 0 0 {name=bench only_toplevel=true value="
* 0.1 V keeps the field far below the model's critical field, so the value is the low-current one
v50k top_50k 0 0.1
v5k top_5k 0 0.1
.control
op
let r50k = -0.1 / i(v50k)
let r5k = -0.1 / i(v5k)
echo resistance_bias_resistor_50k = $&r50k
echo resistance_bias_resistor_5k = $&r5k
.endc
"}
