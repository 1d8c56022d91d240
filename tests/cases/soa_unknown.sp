* a bias cell that places a subcircuit nobody defines
.subckt bias VCC GND NB GNB QB QC QE VB2
XM1 VB2 VB2 GND GND sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XQ1 QC QB QE GND npn13G2 Nx=1
Xmissing VCC VB2 divider
.ends
