* Made-up parameter file for the ageing cross-check tests
.model made_up_nmos psp103va type=1
.model made_up_pmos psp103va type=-1
