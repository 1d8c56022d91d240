* npn13G2 collector at the supply, the sg13_lv_nmos inside its limits
.subckt stress VCC GND
R1 VCC C 1
XQ3 C GND GND GND npn13G2 Nx=1
.ends

.subckt bias VCC GND NB GNB QB QC QE VB2
Xstress VCC GND stress
R2 VCC VB2 3k
R3 VB2 GND 7k
XM1 VB2 VB2 GND GND sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR4 QC GND GND rppd w=0.5e-6 l=20e-6 m=1 b=0
RB NB GND 10k
XQ1 QC QB QE GND npn13G2 Nx=1
.ends
