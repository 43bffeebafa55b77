v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO tail bias: rppd reference from vdd, 4:36 NMOS mirror of 7.5/3 um fingers (ratio 9)} 0 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -690 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -660 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -630 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 0 -600 0 0 {name=p4 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 1 {name=lMPIt lab=vdd}
C {lab_pin.sym} 180 -560 0 0 {name=lMPIg lab=en}
C {lab_pin.sym} 220 -530 0 1 {name=lMPIs lab=en_b}
C {lab_pin.sym} 220 -560 0 1 {name=lMPIb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -440 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=lMNIt lab=en_b}
C {lab_pin.sym} 180 -440 0 0 {name=lMNIg lab=en}
C {lab_pin.sym} 220 -410 0 1 {name=lMNIs lab=vss}
C {lab_pin.sym} 220 -440 0 1 {name=lMNIb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=MPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -590 0 1 {name=lMPSt lab=vdd}
C {lab_pin.sym} 380 -560 0 0 {name=lMPSg lab=en_b}
C {lab_pin.sym} 420 -530 0 1 {name=lMPSs lab=rtop}
C {lab_pin.sym} 420 -560 0 1 {name=lMPSb lab=vdd}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R1 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 1 {name=lR1p lab=rtop}
C {lab_pin.sym} 200 -270 0 1 {name=lR1m lab=r1}
C {sg13g2_pr/rppd.sym} 280 -300 0 0 {name=R2 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -330 0 1 {name=lR2p lab=r1}
C {lab_pin.sym} 280 -270 0 1 {name=lR2m lab=r2}
C {sg13g2_pr/rppd.sym} 360 -300 0 0 {name=R3 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -330 0 1 {name=lR3p lab=r2}
C {lab_pin.sym} 360 -270 0 1 {name=lR3m lab=r3}
C {sg13g2_pr/rppd.sym} 440 -300 0 0 {name=R4 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -330 0 1 {name=lR4p lab=r3}
C {lab_pin.sym} 440 -270 0 1 {name=lR4m lab=r4}
C {sg13g2_pr/rppd.sym} 520 -300 0 0 {name=R5 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -330 0 1 {name=lR5p lab=r4}
C {lab_pin.sym} 520 -270 0 1 {name=lR5m lab=r5}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R6 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 1 {name=lR6p lab=r5}
C {lab_pin.sym} 600 -270 0 1 {name=lR6m lab=r6}
C {sg13g2_pr/rppd.sym} 680 -300 0 0 {name=R7 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -330 0 1 {name=lR7p lab=r6}
C {lab_pin.sym} 680 -270 0 1 {name=lR7m lab=r7}
C {sg13g2_pr/rppd.sym} 760 -300 0 0 {name=R8 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -330 0 1 {name=lR8p lab=r7}
C {lab_pin.sym} 760 -270 0 1 {name=lR8m lab=r8}
C {sg13g2_pr/rppd.sym} 840 -300 0 0 {name=R9 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -330 0 1 {name=lR9p lab=r8}
C {lab_pin.sym} 840 -270 0 1 {name=lR9m lab=r9}
C {sg13g2_pr/rppd.sym} 920 -300 0 0 {name=R10 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -330 0 1 {name=lR10p lab=r9}
C {lab_pin.sym} 920 -270 0 1 {name=lR10m lab=r10}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=R11 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -330 0 1 {name=lR11p lab=r10}
C {lab_pin.sym} 1000 -270 0 1 {name=lR11m lab=r11}
C {sg13g2_pr/rppd.sym} 1080 -300 0 0 {name=R12 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -330 0 1 {name=lR12p lab=r11}
C {lab_pin.sym} 1080 -270 0 1 {name=lR12m lab=r12}
C {sg13g2_pr/rppd.sym} 1160 -300 0 0 {name=R13 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -330 0 1 {name=lR13p lab=r12}
C {lab_pin.sym} 1160 -270 0 1 {name=lR13m lab=bias}
C {sg13g2_pr/rppd.sym} 1240 -300 0 0 {name=RD1 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -330 0 1 {name=lRD1p lab=vss}
C {lab_pin.sym} 1240 -270 0 1 {name=lRD1m lab=vss}
C {sg13g2_pr/rppd.sym} 1320 -300 0 0 {name=RD2 w=1e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -330 0 1 {name=lRD2p lab=vss}
C {lab_pin.sym} 1320 -270 0 1 {name=lRD2m lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=MNR l=3u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=lMNRt lab=bias}
C {lab_pin.sym} 180 -120 0 0 {name=lMNRg lab=bias}
C {lab_pin.sym} 220 -90 0 1 {name=lMNRs lab=vss}
C {lab_pin.sym} 220 -120 0 1 {name=lMNRb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MNT l=3u w=270u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=lMNTt lab=tail}
C {lab_pin.sym} 380 -120 0 0 {name=lMNTg lab=bias}
C {lab_pin.sym} 420 -90 0 1 {name=lMNTs lab=vss}
C {lab_pin.sym} 420 -120 0 1 {name=lMNTb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MND l=3u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=lMNDt lab=vss}
C {lab_pin.sym} 580 -120 0 0 {name=lMNDg lab=vss}
C {lab_pin.sym} 620 -90 0 1 {name=lMNDs lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=lMNDb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=lMNOt lab=bias}
C {lab_pin.sym} 780 -120 0 0 {name=lMNOg lab=en_b}
C {lab_pin.sym} 820 -90 0 1 {name=lMNOs lab=vss}
C {lab_pin.sym} 820 -120 0 1 {name=lMNOb lab=vss}
T {Dummies: one finger at each end of the mirror row and one rppd segment at each end of the resistor row, every terminal on vss} 0 0 0 0 0.25 0.25 {}
