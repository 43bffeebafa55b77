v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS in a p-tap guard ring} 0 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -390 0 0 {name=p1 lab=d}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=g}
C {devices/iopin.sym} 0 -330 0 0 {name=p3 lab=s}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=lM1t lab=d}
C {lab_pin.sym} 180 -200 0 0 {name=lM1g lab=g}
C {lab_pin.sym} 220 -170 0 1 {name=lM1s lab=s}
C {lab_pin.sym} 220 -200 0 1 {name=lM1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MD l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=lMDt lab=s}
C {lab_pin.sym} 380 -200 0 0 {name=lMDg lab=s}
C {lab_pin.sym} 420 -170 0 1 {name=lMDs lab=s}
C {lab_pin.sym} 420 -200 0 1 {name=lMDb lab=vss}
