* Ideal inverters with known input capacitance for the capacitance tests

* 20 fF to ground on A
.subckt capacitance_linear Y A VDD VSS
Cinput A VSS 20f
Edrive drive VSS VDD A 1
Rdrive Y drive 100
.ends capacitance_linear

* 24 fF while A rises and 16 fF while A falls
* The slope of A comes from a copy of A across a 1 pF capacitor, since a ddt() of a B source keeps
* its last transient's history when alter runs the next one without reset.
.subckt capacitance_edge Y A VDD VSS
Ecopy copy VSS A VSS 1
Vslope copy slope 0
Cslope slope VSS 1p
Hslope rate VSS Vslope 1e12
Binput A VSS I=V(rate,VSS)*(V(rate,VSS) > 0 ? 24e-15 : 16e-15)
Edrive drive VSS VDD A 1
Rdrive Y drive 100
.ends capacitance_edge

* Nothing on A but the sense of the controlled source
.subckt capacitance_open Y A VDD VSS
Edrive drive VSS VDD A 1
Rdrive Y drive 100
.ends capacitance_open
