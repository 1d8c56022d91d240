v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by xschem/rppd_schematic.tcl} -120 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RD1
w=2e-6
l=4e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=lRD1p lab=SUB}
C {lab_pin.sym} 0 30 0 0 {name=lRD1m lab=SUB}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=R1
w=2e-6
l=4e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 -30 0 0 {name=lR1p lab=A}
C {lab_pin.sym} 120 30 0 0 {name=lR1m lab=n1}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R2
w=2e-6
l=4e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 240 -30 0 0 {name=lR2p lab=n1}
C {lab_pin.sym} 240 30 0 0 {name=lR2m lab=B}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=RD2
w=2e-6
l=4e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 360 -30 0 0 {name=lRD2p lab=SUB}
C {lab_pin.sym} 360 30 0 0 {name=lRD2m lab=SUB}
C {iopin.sym} -120 -150 0 1 {name=p1 lab=A}
C {iopin.sym} -120 -120 0 1 {name=p2 lab=B}
C {iopin.sym} -120 -90 0 1 {name=p3 lab=SUB}
