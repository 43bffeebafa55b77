v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential input-referred noise} 0 -560 0 0 0.4 0.4 {}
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
vid vid 0 dc 0 ac 1
* bench-only DC feedback: each output holds the opposite input at DC through 1 GH, shorted to the common
* mode at AC through 1 F, so that the open loop is seen above a few uHz
lp outn fbp 1e9
cp fbp cm 1
ln outp fbn 1e9
cn fbn cm 1
* the VCO's tuning inputs: 2 pF on each output and 1 Mohm across them
cload_p outp 0 2p
cload_n outn 0 2p
rload outp outn 1meg
.control
set wr_vecnames
set wr_singlescale
* input-referred to vid, the whole differential input
noise v(outp, outn) vid dec 20 1k 100meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
"}
