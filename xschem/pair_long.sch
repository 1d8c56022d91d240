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
C {lab_pin.sym} 140 -30 0 0 {name=l6 lab=C1}
C {lab_pin.sym} 100 0 0 0 {name=l7 lab=B1}
C {lab_pin.sym} 140 30 0 0 {name=l8 lab=E}
C {lab_pin.sym} 140 0 0 0 {name=l9 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 -30 0 0 {name=l11 lab=C2}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=B2}
C {lab_pin.sym} 260 30 0 0 {name=l13 lab=E}
C {lab_pin.sym} 260 0 0 0 {name=l14 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 380 -30 0 0 {name=l16 lab=C2}
C {lab_pin.sym} 340 0 0 0 {name=l17 lab=B2}
C {lab_pin.sym} 380 30 0 0 {name=l18 lab=E}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=C1}
C {lab_pin.sym} 460 0 0 0 {name=l22 lab=B1}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=E}
C {lab_pin.sym} 500 0 0 0 {name=l24 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QA3
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l26 lab=C1}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=B1}
C {lab_pin.sym} 620 30 0 0 {name=l28 lab=E}
C {lab_pin.sym} 620 0 0 0 {name=l29 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QB3
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 -30 0 0 {name=l31 lab=C2}
C {lab_pin.sym} 700 0 0 0 {name=l32 lab=B2}
C {lab_pin.sym} 740 30 0 0 {name=l33 lab=E}
C {lab_pin.sym} 740 0 0 0 {name=l34 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=QB4
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 860 -30 0 0 {name=l36 lab=C2}
C {lab_pin.sym} 820 0 0 0 {name=l37 lab=B2}
C {lab_pin.sym} 860 30 0 0 {name=l38 lab=E}
C {lab_pin.sym} 860 0 0 0 {name=l39 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=QA4
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 980 -30 0 0 {name=l41 lab=C1}
C {lab_pin.sym} 940 0 0 0 {name=l42 lab=B1}
C {lab_pin.sym} 980 30 0 0 {name=l43 lab=E}
C {lab_pin.sym} 980 0 0 0 {name=l44 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l46 lab=E}
C {lab_pin.sym} 1060 0 0 0 {name=l47 lab=E}
C {lab_pin.sym} 1100 30 0 0 {name=l48 lab=E}
C {lab_pin.sym} 1100 0 0 0 {name=l49 lab=SUB}
C {iopin.sym} -120 -180 0 1 {name=p1 lab=C1}
C {iopin.sym} -120 -150 0 1 {name=p2 lab=C2}
C {iopin.sym} -120 -120 0 1 {name=p3 lab=B1}
C {iopin.sym} -120 -90 0 1 {name=p4 lab=B2}
C {iopin.sym} -120 -60 0 1 {name=p5 lab=E}
C {iopin.sym} -120 -30 0 1 {name=p6 lab=SUB}
