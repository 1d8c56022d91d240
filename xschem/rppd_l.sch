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
C {lab_pin.sym} 240 30 0 0 {name=lR2m lab=n2}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R3
w=2e-6
l=4e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 360 -30 0 0 {name=lR3p lab=n2}
C {lab_pin.sym} 360 30 0 0 {name=lR3m lab=n3}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R4
w=2e-6
l=4e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 480 -30 0 0 {name=lR4p lab=n3}
C {lab_pin.sym} 480 30 0 0 {name=lR4m lab=n4}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R5
w=2e-6
l=4e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -30 0 0 {name=lR5p lab=n4}
C {lab_pin.sym} 600 30 0 0 {name=lR5m lab=n5}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R6
w=2e-6
l=4e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -30 0 0 {name=lR6p lab=n5}
C {lab_pin.sym} 720 30 0 0 {name=lR6m lab=n6}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R7
w=2e-6
l=4e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 840 -30 0 0 {name=lR7p lab=n6}
C {lab_pin.sym} 840 30 0 0 {name=lR7m lab=n7}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R8
w=2e-6
l=4e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 960 -30 0 0 {name=lR8p lab=n7}
C {lab_pin.sym} 960 30 0 0 {name=lR8m lab=B}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=RD2
w=2e-6
l=4e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=lRD2p lab=SUB}
C {lab_pin.sym} 1080 30 0 0 {name=lRD2m lab=SUB}
C {iopin.sym} -120 -150 0 1 {name=p1 lab=A}
C {iopin.sym} -120 -120 0 1 {name=p2 lab=B}
C {iopin.sym} -120 -90 0 1 {name=p3 lab=SUB}
