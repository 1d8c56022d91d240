* a second source across the supply, so the operating point cannot be found
.subckt bias VCC GND NB GNB QB QC QE VB2
V1 VCC GND 1.2
R2 VCC VB2 3k
R3 VB2 GND 7k
XM1 VB2 VB2 GND GND sg13_lv_nmos w=1u l=0.13u ng=1 m=1
RC QC GND 20k
RB NB GND 10k
XQ1 QC QB QE GND npn13G2 Nx=1
.ends
