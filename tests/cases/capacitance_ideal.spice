* Ideal inverters with known input capacitance for the capacitance tests

* 20 fF to ground on A
.subckt capacitance_linear Y A VDD VSS
Cinput A VSS 20f
Edrive drive VSS VDD A 1
Rdrive Y drive 100
.ends capacitance_linear

* 24 fF while A rises and 16 fF while A falls
.subckt capacitance_edge Y A VDD VSS
Binput A VSS I=ddt(V(A,VSS))*(ddt(V(A,VSS)) > 0 ? 24e-15 : 16e-15)
Edrive drive VSS VDD A 1
Rdrive Y drive 100
.ends capacitance_edge

* Nothing on A but the sense of the controlled source
.subckt capacitance_open Y A VDD VSS
Edrive drive VSS VDD A 1
Rdrive Y drive 100
.ends capacitance_open
