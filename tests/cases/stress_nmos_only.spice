* Made-up inverter with its PMOS swapped for a second NMOS, for the stress analysis tests

* The stress analysis must refuse a cell with no PMOS, since it can find no stressed device.
.subckt sg13g2_inv_8 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 VDD A Y VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_inv_8
