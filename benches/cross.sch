v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled pair: differential small-signal conductance at 50 uA per side} 0 -520 0 0 0.4 0.4 {}
C {cross_pair_vco.sym} 300 -300 0 0 {name=xvco}
C {lab_pin.sym} 220 -340 0 0 {name=l1 lab=vco_p}
C {lab_pin.sym} 220 -320 0 0 {name=l2 lab=vco_n}
C {lab_pin.sym} 220 -300 0 0 {name=l3 lab=vco_tail}
C {lab_pin.sym} 220 -280 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 220 -260 0 0 {name=l5 lab=0}
C {cross_pair_small.sym} 700 -300 0 0 {name=xsmall}
C {lab_pin.sym} 620 -340 0 0 {name=l6 lab=small_p}
C {lab_pin.sym} 620 -320 0 0 {name=l7 lab=small_n}
C {lab_pin.sym} 620 -300 0 0 {name=l8 lab=small_tail}
C {lab_pin.sym} 620 -280 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 620 -260 0 0 {name=l10 lab=0}
C {devices/code_shown.sym} 0 -200 0 0 {name=bench only_toplevel=true value="
* supply from the corner, tail sinks of 100 uA (VCO size) and 40 uA (small size), a test source across each tank port
vsupply vdd 0 \{vdd\}
ivco vco_tail 0 100u
vvco vco_p vco_n dc 0 ac 1
ismall small_tail 0 40u
vsmall small_p small_n dc 0 ac 1
.control
op
let vco_tail_v = v(vco_tail)
let small_tail_v = v(small_tail)
ac lin 1 1k 1k
* admittance into the port is -i(source), so the negative conductance is +i(source)
let vco_g = real(i(vvco)) * 1e6
let small_g = real(i(vsmall)) * 1e6
echo gneg_vco_us = $&vco_g
echo gneg_small_us = $&small_g
echo tail_vco_v = $&op1.vco_tail_v
echo tail_small_v = $&op1.small_tail_v
.endc
"}
