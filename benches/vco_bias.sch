v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO tail bias loaded by the cross-coupled pair, and a copy with its tail held at 0.1 V} 0 -560 0 0 0.4 0.4 {}
C {vco_bias.sym} 300 -300 0 0 {name=xbias}
C {lab_pin.sym} 220 -330 0 0 {name=l1 lab=en}
C {lab_pin.sym} 220 -310 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 220 -290 0 0 {name=l3 lab=vdd_ref}
C {lab_pin.sym} 220 -270 0 0 {name=l4 lab=0}
C {cross_pair_vco.sym} 700 -300 0 0 {name=xvco}
C {lab_pin.sym} 620 -340 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 620 -320 0 0 {name=l6 lab=outn}
C {lab_pin.sym} 620 -300 0 0 {name=l7 lab=pair_tail}
C {lab_pin.sym} 620 -280 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 620 -260 0 0 {name=l9 lab=0}
C {vco_bias.sym} 1100 -300 0 0 {name=xsat}
C {lab_pin.sym} 1020 -330 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1020 -310 0 0 {name=l11 lab=sat_tail}
C {lab_pin.sym} 1020 -290 0 0 {name=l12 lab=vdd_sat}
C {lab_pin.sym} 1020 -270 0 0 {name=l13 lab=0}
C {devices/code_shown.sym} 0 -200 0 0 {name=bench only_toplevel=true value="
* one supply from the corner for the pair and the bias, sense sources on the reference and the tail
vsupply vdd 0 \{vdd\}
vref_sense vdd vdd_ref 0
vtail_sense pair_tail tail 0
ven en 0 \{vdd\}
* the inductor's DC path across the tank
rdc outp outn 0.1
* the copy has its own supply, so it stays out of supply_ua
vsat_supply vdd_sat 0 \{vdd\}
vsat sat_tail 0 0.1
.control
op
let tail_ua = i(vtail_sense) * 1e6
let ref_ua = i(vref_sense) * 1e6
let supply_ua = -i(vsupply) * 1e6
let tail_v = v(tail)
let ref_gate_v = v(xbias.bias)
let switch_drop_v = v(vdd) - v(xbias.rtop)
let tail_sat_ua = -i(vsat) * 1e6
echo tail_ua = $&tail_ua
echo ref_ua = $&ref_ua
echo supply_ua = $&supply_ua
echo tail_v = $&tail_v
echo ref_gate_v = $&ref_gate_v
echo switch_drop_v = $&switch_drop_v
echo tail_sat_ua = $&tail_sat_ua
* en low: only leakage is left
alter ven dc = 0
op
let off_ua = -i(vsupply) * 1e6
echo off_ua = $&off_ua
.endc
"}
