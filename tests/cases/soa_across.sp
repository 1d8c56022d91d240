* one sg13_lv_nmos and one npn13G2 across the supply, in a reference like the bias cell's
.subckt iref VCC GND OUT
XM4 PG PG VCC VCC sg13_lv_pmos w=2u
+ l=0.5u ng=1 m=1
XR1 PG GND GND rppd w=0.5e-6 l=20e-6 m=1 b=0
XM5 OUT PG VCC VCC sg13_lv_pmos w=2u l=0.5u ng=1 m=1
R1 VCC D 1
XM1 D GND GND GND sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt bias VCC GND NB GNB QB QC QE VB2
Xiref VCC GND REF iref
XQR REF REF GND GND npn13G2 Nx=1
R1 VCC C 1
XQ3 C GND GND GND npn13G2 Nx=1
R2 VCC VB2 3k
R3 VB2 GND 7k
XR4 QC GND GND rppd w=0.5e-6 l=20e-6 m=1 b=0
RB NB GND 10k
XQ1 QC QB QE GND npn13G2 Nx=1
.ends
