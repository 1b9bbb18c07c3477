* Made-up model file whose PMOS subcircuit passes no delvto, laid out as the kit's MOS subcircuits

.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.13u
.include crosscheck_parameters.lib
Nsg13_lv_nmos d g s b made_up_nmos w=w l=l delvto=0
.ends

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 as=0
+ pre_layout=1

.include crosscheck_parameters.lib

.if (as <= 1e-50)
    Nsg13_lv_pmos d g s b made_up_pmos
      + w=w
      + l=l
      + factuo=1
.else
    Nsg13_lv_pmos d g s b made_up_pmos
      + w=w
      + l=l
      + as='as'
.endif
.ends
