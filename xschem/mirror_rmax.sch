v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=E}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=E}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=E}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 -30 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 100 0 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 140 30 0 0 {name=l8 lab=E}
C {lab_pin.sym} 140 0 0 0 {name=l9 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 -30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=IN}
C {lab_pin.sym} 260 30 0 0 {name=l13 lab=E}
C {lab_pin.sym} 260 0 0 0 {name=l14 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 380 -30 0 0 {name=l16 lab=OUT}
C {lab_pin.sym} 340 0 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 380 30 0 0 {name=l18 lab=E}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=IN}
C {lab_pin.sym} 460 0 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=E}
C {lab_pin.sym} 500 0 0 0 {name=l24 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l26 lab=E}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=E}
C {lab_pin.sym} 620 30 0 0 {name=l28 lab=E}
C {lab_pin.sym} 620 0 0 0 {name=l29 lab=SUB}
C {iopin.sym} -120 -150 0 1 {name=p1 lab=IN}
C {iopin.sym} -120 -120 0 1 {name=p2 lab=OUT}
C {iopin.sym} -120 -90 0 1 {name=p3 lab=E}
C {iopin.sym} -120 -60 0 1 {name=p4 lab=SUB}
