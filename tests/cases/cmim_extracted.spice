* a netlist written for the tests of benches/cmim_substrate.tcl in the form that signoff extract
* gives a cmim cell; the values are made up
.subckt cmim_case PLUS MINUS DUM
X0 DUM DUM cap_cmim l=5.8u w=5.8u
X1 PLUS MINUS cap_cmim l=5.8u w=5.8u
Cw0 DUM MINUS 3e-15
Cw1 DUM PLUS 1e-15
Cw2 DUM untied_substrate 1e-14
Cw3 MINUS PLUS 3e-16
Cw4 MINUS untied_substrate 2e-15
Cw5 untied_substrate MINUS 5e-16
Cw6 PLUS untied_substrate 1e-16
Rfloat0 untied_substrate 0 1e15
.ends cmim_case
