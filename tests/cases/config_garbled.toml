# hazewatch configuration cut off inside a table header

[kit]
root = "$PDK_ROOT/ihp-sg13g2"
liberty = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
lef = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
models = "libs.tech/ngspice/models"
osdi = "libs.tech/ngspice/osdi"

[bench
cells = ["sg13g2_inv_8", "sg13g2_nand3_1"]
