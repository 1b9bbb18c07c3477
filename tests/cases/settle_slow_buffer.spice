* Two-stage buffer whose first stage settles far slower than its output, for the settling tests

* The first stage is an ideal inverter behind a 0.5 ns RC. The second is a kit inverter, whose
* output reaches its rail while the first stage still has a few per cent of its swing to go.
.subckt settle_slow_buffer X A VDD VSS
Cinput A VSS 5f
Edrive drive VSS VDD A 1
Rslow drive inner 50k
Cslow inner VSS 10f
XN X inner VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP X inner VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends settle_slow_buffer

* Continued header and device lines, as some netlisters write them
.subckt settle_continued X
+ A VDD VSS
XN X inner VSS VSS
+ sg13_lv_nmos w=0.74u l=0.13u
XP X inner VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u
XI inner A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XJ inner A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends settle_continued
