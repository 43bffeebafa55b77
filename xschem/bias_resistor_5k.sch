v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5 kohm rppd bias resistor: two segments of 2 x 19.045 um in series, a dummy at each end} 0 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -390 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=b}
C {devices/iopin.sym} 0 -330 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=R1 w=2e-6 l=19.045e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 1 {name=lR1p lab=a}
C {lab_pin.sym} 100 -170 0 1 {name=lR1m lab=n1}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R2 w=2e-6 l=19.045e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=lR2p lab=n1}
C {lab_pin.sym} 200 -170 0 1 {name=lR2m lab=b}
C {sg13g2_pr/rppd.sym} 100 -60 0 0 {name=RD1 w=2e-6 l=19.045e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -90 0 1 {name=lRD1p lab=vss}
C {lab_pin.sym} 100 -30 0 1 {name=lRD1m lab=vss}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=RD2 w=2e-6 l=19.045e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -90 0 1 {name=lRD2p lab=vss}
C {lab_pin.sym} 200 -30 0 1 {name=lRD2m lab=vss}
