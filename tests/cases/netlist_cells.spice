* Made-up cells for the aged netlist tests

* An inverter whose device names repeat in the next subcircuit
.subckt netlist_inverter Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends netlist_inverter

.subckt netlist_twin Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends netlist_twin

* The PMOS gate sits on a continuation line
.subckt netlist_gate_continued Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y
+ A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends netlist_gate_continued

* The PMOS gate sits on the first line and its sizes on a continuation line
.subckt netlist_sizes_continued Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u
.ends netlist_sizes_continued

* A net already carries the name of the new gate node
.subckt netlist_clash Y A VDD VSS
X0 X1_gate A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
R0 X1_gate Y 1k
.ends netlist_clash

* The same, in lower case, which ngspice reads as the same net
.subckt netlist_clash_lower Y A VDD VSS
X0 x1_gate A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
R0 x1_gate Y 1k
.ends netlist_clash_lower

* An inverter that already holds a source named after its PMOS
.subckt netlist_source_clash Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
vx1 A VSS DC 0
.ends netlist_source_clash
