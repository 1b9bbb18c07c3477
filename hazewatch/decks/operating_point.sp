* hazewatch operating point deck: @cell at @corner, every input vector
.param vdd=@vdd
.lib '@models/cornerMOSlv.lib' @process
.include '@netlist'
.temp @temp

Vdd VDD 0 {vdd}
Vss VSS 0 0
@sources
Xdut @ports @cell

.control
@vectors
.endc
.end
