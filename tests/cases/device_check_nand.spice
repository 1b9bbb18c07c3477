* made-up three-input nand for the ageing device check
.subckt nand3 Y A B C VDD VSS
X0 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 VDD B Y VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 net3 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 net2 B net3 VSS sg13_lv_nmos w=0.74u l=0.13u
X5 Y A net2 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends nand3
