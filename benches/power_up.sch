v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-up: the supply ramps from 0 V with every node at 0 V, outputs fed back through the loop filter} 0 -560 0 0 0.4 0.4 {}
C {ota.sym} 300 -300 0 0 {name=xota}
C {lab_pin.sym} 220 -360 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -340 0 0 {name=l2 lab=0}
C {lab_pin.sym} 220 -320 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 220 -300 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 220 -280 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 220 -260 0 0 {name=l6 lab=outn}
C {lab_pin.sym} 220 -240 0 0 {name=l7 lab=vcm}
C {devices/code_shown.sym} 0 -200 0 0 {name=bench only_toplevel=true value="
* the supply and the common-mode reference ramp together from 0 V in 100 ns
vsupply vdd 0 pwl(0 0 100n \{vdd\})
vref vcm 0 pwl(0 0 100n 0.6)
* the loop filter's network as in the PLL: 20 kohm and 40 pF in series from each output to the opposite input;
* the charge pump is off, so the inputs have no other path
rfp outn xp 20k
cfp xp inp 40p
rfn outp xn 20k
cfn xn inn 40p
* the VCO's tuning inputs: 2 pF on each output and 1 Mohm across them
cload_p outp 0 2p
cload_n outn 0 2p
rload outp outn 1meg
.option klu
.control
set wr_vecnames
set wr_singlescale
* uic: every node and capacitor starts at 0 V, with the supply at 0 V
tran 1n 3.1u 0 uic
let vocm = (v(outp) + v(outn)) / 2
let vod = v(outp) - v(outn)
let supply = v(vdd)
wrdata power_up.txt vocm vod supply
.endc
"}
