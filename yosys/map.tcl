# Map one design onto a written Liberty

# Read the parameters that hazewatch/yosys.py sets
set liberty $::env(HAZEWATCH_LIBERTY)
set design $::env(HAZEWATCH_DESIGN)
set top $::env(HAZEWATCH_TOP)
set netlist $::env(HAZEWATCH_NETLIST)
set abc_command $::env(HAZEWATCH_ABC)

# Keep the merged SCL cache out of the shared temp folder
yosys libcache -scl -disable

# Read the library cells as black boxes and the design
yosys read_liberty -lib $liberty
yosys read_verilog $design
yosys hierarchy -check -top $top

# Reduce the design to generic gates
yosys synth -flatten -noabc -top $top

# Map flip-flops and latches, then the logic
yosys dfflibmap -liberty $liberty
yosys abc -exe $abc_command -liberty $liberty

# Shape the netlist for the regex reader
# A port that would be tied straight to another net gets an sg13g2_buf_1 in place of an assign.
yosys opt_clean -purge
yosys insbuf -buf sg13g2_buf_1 A X
yosys splitnets -ports
yosys check -assert
yosys stat -liberty $liberty

# Write structural Verilog with the private names numbered
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
yosys log "hazewatch map done"
