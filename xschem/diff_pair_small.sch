v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS common-centroid pair, 16/1 um a device in 8 fingers of 2 um, cross-quad} 0 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -390 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 0 -330 0 0 {name=p3 lab=dp}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=dn}
C {devices/iopin.sym} 0 -270 0 0 {name=p5 lab=tail}
C {devices/iopin.sym} 0 -240 0 0 {name=p6 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MA l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=lMAt lab=tail}
C {lab_pin.sym} 180 -200 0 0 {name=lMAg lab=inp}
C {lab_pin.sym} 220 -170 0 1 {name=lMAs lab=dp}
C {lab_pin.sym} 220 -200 0 1 {name=lMAb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MB l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=lMBt lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=lMBg lab=inn}
C {lab_pin.sym} 420 -170 0 1 {name=lMBs lab=dn}
C {lab_pin.sym} 420 -200 0 1 {name=lMBb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MD l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=lMDt lab=tail}
C {lab_pin.sym} 580 -200 0 0 {name=lMDg lab=tail}
C {lab_pin.sym} 620 -170 0 1 {name=lMDs lab=tail}
C {lab_pin.sym} 620 -200 0 1 {name=lMDb lab=vdd}
T {MA gate inp, drain dp; MB gate inn, drain dn; MD dummies, one finger at each end of both rows, on the tail net} 0 0 0 0 0.25 0.25 {}
