v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output common mode and gain at swing over a sweep of the input difference, 1 Mohm load} 0 -560 0 0 0.4 0.4 {}
C {ota.sym} 300 -300 0 0 {name=xota}
C {lab_pin.sym} 220 -360 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -340 0 0 {name=l2 lab=0}
C {lab_pin.sym} 220 -320 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 220 -300 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 220 -280 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 220 -260 0 0 {name=l6 lab=outn}
C {lab_pin.sym} 220 -240 0 0 {name=l7 lab=vcm}
C {devices/code_shown.sym} 0 -200 0 0 {name=bench only_toplevel=true value="
* supply from the corner, the common-mode reference and the input common mode from ideal sources
vsupply vdd 0 \{vdd\}
vref vcm 0 0.6
vin_cm cm 0 0.6
* one differential input source, split evenly about the input common mode
ep inp fbp vid 0 0.5
en inn fbn vid 0 -0.5
vid vid 0 0
* inputs at the common mode apart from the swept difference
vfbp fbp cm 0
vfbn fbn cm 0
* the VCO's tuning inputs: 2 pF on each output and 1 Mohm across them
cload_p outp 0 2p
cload_n outn 0 2p
rload outp outn 1meg
* KLU solves the extracted block's matrix about twice as fast; the noise bench cannot use it
.option klu
.control
set wr_vecnames
set wr_singlescale
* 4 uV steps over 6 mV either side: the outputs reach 0.6 V apart within 1.82 mV at slow and within 1.79 mV in
* the 30 mismatch samples (signoff run signoff/ota.toml of the layout in doc/ota.rst)
dc vid -6m 6m 4u
let vdiff = v(vid)
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let supply = -i(vsupply)
wrdata dc.txt vdiff vod vocm supply
.endc
"}
