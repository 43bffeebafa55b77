v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS 1:4 mirror, 1 unit of two 4/2 um fingers, centroid} 0 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -390 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 -330 0 0 {name=p3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MA l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=lMAt lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=lMAg lab=in}
C {lab_pin.sym} 220 -170 0 1 {name=lMAs lab=in}
C {lab_pin.sym} 220 -200 0 1 {name=lMAb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MB l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=lMBt lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=lMBg lab=in}
C {lab_pin.sym} 420 -170 0 1 {name=lMBs lab=out}
C {lab_pin.sym} 420 -200 0 1 {name=lMBb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MD l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=lMDt lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=lMDg lab=vdd}
C {lab_pin.sym} 620 -170 0 1 {name=lMDs lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=lMDb lab=vdd}
T {MA reference, diode-connected; MB output; MD dummies, one finger at each end of the row, on the source net} 0 0 0 0 0.25 0.25 {}
