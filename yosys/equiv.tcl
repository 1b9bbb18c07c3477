# Prove a mapped netlist equal to its behavioural design

# Read the parameters that hazewatch/yosys.py sets
set design $::env(HAZEWATCH_DESIGN)
set top $::env(HAZEWATCH_TOP)
set netlist $::env(HAZEWATCH_NETLIST)
set models $::env(HAZEWATCH_MODELS)
set timeout $::env(HAZEWATCH_SAT_TIMEOUT)

# Build the reference from the behavioural design
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys opt_clean
yosys select -assert-none {t:$*ff*} {t:$*dlatch*} {t:$sr} {t:$mem*}
yosys design -stash gold

# Build the mapped side from the kit's cell functions
# Read the models without -lib, so that each cell becomes logic from its function, and skip the
# kit's clock gates, whose inner output has no function.
yosys read_liberty -ignore_miss_func $models
yosys read_verilog $netlist
yosys hierarchy -check -top $top
yosys flatten
yosys opt_clean
yosys select -assert-none {t:$*ff*} {t:$*dlatch*} {t:$sr} {t:$mem*}
yosys design -stash gate

# Prove the miter's trigger never rises for any input
yosys design -copy-from gold -as gold $top
yosys design -copy-from gate -as gate $top
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove-asserts -show-inputs -show-outputs -timeout $timeout miter
yosys log "hazewatch equiv done"
