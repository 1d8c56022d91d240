* sg13_lv_nmos drain at the supply, every npn13G2 inside its limits
.subckt stress VCC GND
R1 VCC D 1
XM1 D GND GND GND sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt bias VCC GND NB GNB QB QC QE VB2
Xstress VCC GND stress
R2 VCC VB2 3k
R3 VB2 GND 7k
XC1 VB2 GND cap_cmim w=5e-6 l=5e-6 m=1
XR4 QC GND GND rppd w=0.5e-6 l=20e-6 m=1 b=0
RB NB GND 10k
XQ1 QC QB QE GND npn13G2 Nx=1
.ends
