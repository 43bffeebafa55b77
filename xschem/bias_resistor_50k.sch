v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 kohm rppd bias resistor: eight segments of 1 x 24.015 um in series, a dummy at each end} 0 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -390 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=b}
C {devices/iopin.sym} 0 -330 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=R1 w=1e-6 l=24.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 1 {name=lR1p lab=a}
C {lab_pin.sym} 100 -170 0 1 {name=lR1m lab=n1}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R2 w=1e-6 l=24.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=lR2p lab=n1}
C {lab_pin.sym} 200 -170 0 1 {name=lR2m lab=n2}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R3 w=1e-6 l=24.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 1 {name=lR3p lab=n2}
C {lab_pin.sym} 300 -170 0 1 {name=lR3m lab=n3}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R4 w=1e-6 l=24.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 1 {name=lR4p lab=n3}
C {lab_pin.sym} 400 -170 0 1 {name=lR4m lab=n4}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=R5 w=1e-6 l=24.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -230 0 1 {name=lR5p lab=n4}
C {lab_pin.sym} 500 -170 0 1 {name=lR5m lab=n5}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R6 w=1e-6 l=24.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 1 {name=lR6p lab=n5}
C {lab_pin.sym} 600 -170 0 1 {name=lR6m lab=n6}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=R7 w=1e-6 l=24.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -230 0 1 {name=lR7p lab=n6}
C {lab_pin.sym} 700 -170 0 1 {name=lR7m lab=n7}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R8 w=1e-6 l=24.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 1 {name=lR8p lab=n7}
C {lab_pin.sym} 800 -170 0 1 {name=lR8m lab=b}
C {sg13g2_pr/rppd.sym} 100 -60 0 0 {name=RD1 w=1e-6 l=24.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -90 0 1 {name=lRD1p lab=vss}
C {lab_pin.sym} 100 -30 0 1 {name=lRD1m lab=vss}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=RD2 w=1e-6 l=24.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -90 0 1 {name=lRD2p lab=vss}
C {lab_pin.sym} 200 -30 0 1 {name=lRD2m lab=vss}
