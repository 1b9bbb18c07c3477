* hazewatch Monte Carlo deck: @cell at @vdd V, section @section, seeds @seeds
.param vdd=@vdd
.lib '@models/cornerMOSlv.lib' @section
.include '@netlist'
.temp @temp
.options method=@method reltol=@reltol

Vdd VDD 0 {vdd}
Vss VSS 0 0
@inputs
@loads
Xdut @ports @cell

.control
@samples
.endc
.end
