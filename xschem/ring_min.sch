v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -70 {lab=C}
N -70 0 -20 0 {lab=B}
N 20 30 20 70 {lab=E}
N 20 0 70 0 {lab=SUB}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {iopin.sym} 20 -70 0 0 {name=p1 lab=C}
C {iopin.sym} -70 0 0 1 {name=p2 lab=B}
C {iopin.sym} 20 70 0 0 {name=p3 lab=E}
C {iopin.sym} 70 0 0 0 {name=p4 lab=SUB}
