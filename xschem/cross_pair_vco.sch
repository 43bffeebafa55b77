v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled complementary pair, 40/48 um at L 0.13 um} 0 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -390 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} 0 -330 0 0 {name=p3 lab=tail}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -270 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP1 l=0.13u w=48u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=lMP1t lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=lMP1g lab=outn}
C {lab_pin.sym} 220 -270 0 1 {name=lMP1s lab=outp}
C {lab_pin.sym} 220 -300 0 1 {name=lMP1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP2 l=0.13u w=48u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=lMP2t lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=lMP2g lab=outp}
C {lab_pin.sym} 420 -270 0 1 {name=lMP2s lab=outn}
C {lab_pin.sym} 420 -300 0 1 {name=lMP2b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPD l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=lMPDt lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=lMPDg lab=vdd}
C {lab_pin.sym} 620 -270 0 1 {name=lMPDs lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=lMPDb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=MN1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=lMN1t lab=outp}
C {lab_pin.sym} 180 -120 0 0 {name=lMN1g lab=outn}
C {lab_pin.sym} 220 -90 0 1 {name=lMN1s lab=tail}
C {lab_pin.sym} 220 -120 0 1 {name=lMN1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MN2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=lMN2t lab=outn}
C {lab_pin.sym} 380 -120 0 0 {name=lMN2g lab=outp}
C {lab_pin.sym} 420 -90 0 1 {name=lMN2s lab=tail}
C {lab_pin.sym} 420 -120 0 1 {name=lMN2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MND l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=lMNDt lab=tail}
C {lab_pin.sym} 580 -120 0 0 {name=lMNDg lab=tail}
C {lab_pin.sym} 620 -90 0 1 {name=lMNDs lab=tail}
C {lab_pin.sym} 620 -120 0 1 {name=lMNDb lab=vss}
T {Dummies: one finger at each end of each row, gate, source and drain on the row's source net} 0 0 0 0 0.25 0.25 {}
