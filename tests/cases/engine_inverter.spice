* Two-device inverter for engine tests
.subckt engine_inverter Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.1406p as=0.1406p pd=1.12u ps=1.12u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.2128p as=0.2128p pd=1.5u ps=1.5u
.ends engine_inverter
