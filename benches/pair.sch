v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential pair offset: the gate difference that makes both drain currents equal, 8 uA a device from an ideal tail} 0 -560 0 0 0.4 0.4 {}
C {diff_pair_ota.sym} 300 -300 0 0 {name=xota}
C {lab_pin.sym} 220 -350 0 0 {name=l1 lab=ota_inp}
C {lab_pin.sym} 220 -330 0 0 {name=l2 lab=ota_inn}
C {lab_pin.sym} 220 -310 0 0 {name=l3 lab=ota_dp}
C {lab_pin.sym} 220 -290 0 0 {name=l4 lab=ota_dn}
C {lab_pin.sym} 220 -270 0 0 {name=l5 lab=ota_tail}
C {lab_pin.sym} 220 -250 0 0 {name=l6 lab=0}
C {diff_pair_small.sym} 700 -300 0 0 {name=xsmall}
C {lab_pin.sym} 620 -350 0 0 {name=l7 lab=small_inp}
C {lab_pin.sym} 620 -330 0 0 {name=l8 lab=small_inn}
C {lab_pin.sym} 620 -310 0 0 {name=l9 lab=small_dp}
C {lab_pin.sym} 620 -290 0 0 {name=l10 lab=small_dn}
C {lab_pin.sym} 620 -270 0 0 {name=l11 lab=small_tail}
C {lab_pin.sym} 620 -250 0 0 {name=l12 lab=vdd}
C {devices/code_shown.sym} 0 -200 0 0 {name=bench only_toplevel=true value="
* supply from the corner, tails from ideal sources, drains held by fixed sources that measure their currents
vsupply vdd 0 \{vdd\}
iota_tail ota_tail 0 16u
vota_dp ota_dp 0 0.7
vota_dn ota_dn 0 0.7
vota_cm ota_cm 0 0.6
ismall_tail vdd small_tail 16u
vsmall_dp small_dp 0 0.3
vsmall_dn small_dn 0 0.3
vsmall_cm small_cm 0 0.4
* one gate difference for both pairs, split evenly about each common mode
vdiff diff 0 0
eota_p ota_inp ota_cm diff 0 0.5
eota_n ota_inn ota_cm diff 0 -0.5
esmall_p small_inp small_cm diff 0 0.5
esmall_n small_inn small_cm diff 0 -0.5
.control
* sweep the difference and find where the drain currents cross
dc vdiff -60m 60m 0.2m
let ota_ip = abs(i(vota_dp)) * 1e6
let ota_in = abs(i(vota_dn)) * 1e6
let small_ip = abs(i(vsmall_dp)) * 1e6
let small_in = abs(i(vsmall_dn)) * 1e6
let ota_gap = ota_ip - ota_in
let small_gap = small_ip - small_in
meas dc ota_cross when ota_gap=0
meas dc ota_at_ua find ota_ip when ota_gap=0
meas dc small_cross when small_gap=0
meas dc small_at_ua find small_ip when small_gap=0
let ota_offset = ota_cross * 1e3
let small_offset = small_cross * 1e3
echo ota_offset_mv = $&ota_offset
echo ota_current_ua = $&ota_at_ua
echo small_offset_mv = $&small_offset
echo small_current_ua = $&small_at_ua
.endc
"}
