v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Push-pull LC VCO core: cross-coupled pair, tail bias gated by en, varactors with replica bias, 3-bit bank} 0 -900 0 0 0.4 0.4 {}
T {The 0603CS-R18 inductor, bond wires and pads are off chip, in benches/board.spice} 0 -860 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=tune_p}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=tune_n}
C {devices/iopin.sym} 0 -620 0 0 {name=p7 lab=b0}
C {devices/iopin.sym} 0 -590 0 0 {name=p8 lab=b1}
C {devices/iopin.sym} 0 -560 0 0 {name=p9 lab=b2}
C {devices/iopin.sym} 0 -530 0 0 {name=p10 lab=en}
C {cross_pair_vco.sym} 400 -600 0 0 {name=x1}
C {lab_pin.sym} 320 -640 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 320 -620 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 320 -600 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 320 -580 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 320 -560 0 0 {name=l5 lab=vss}
C {vco_bias.sym} 400 -350 0 0 {name=x2}
C {lab_pin.sym} 320 -380 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 -360 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 -340 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 320 -320 0 0 {name=l9 lab=vss}
C {varactor_vco.sym} 800 -600 0 0 {name=x3}
C {lab_pin.sym} 720 -660 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 720 -640 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 720 -620 0 0 {name=l12 lab=tune_p}
C {lab_pin.sym} 720 -600 0 0 {name=l13 lab=tune_n}
C {lab_pin.sym} 720 -580 0 0 {name=l14 lab=vmid}
C {lab_pin.sym} 720 -560 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 720 -540 0 0 {name=l16 lab=vss}
C {cap_bank_vco.sym} 800 -300 0 0 {name=x4}
C {lab_pin.sym} 720 -370 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 720 -350 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 720 -330 0 0 {name=l19 lab=b0}
C {lab_pin.sym} 720 -310 0 0 {name=l20 lab=b1}
C {lab_pin.sym} 720 -290 0 0 {name=l21 lab=b2}
C {lab_pin.sym} 720 -270 0 0 {name=l22 lab=vmid}
C {lab_pin.sym} 720 -250 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 720 -230 0 0 {name=l24 lab=vss}
