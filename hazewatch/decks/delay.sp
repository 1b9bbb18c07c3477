* hazewatch delay deck: @cell @pin to @output, side state @state
.param vdd=@vdd
.lib '@models/cornerMOSlv.lib' @process
.include '@netlist'
.temp @temp
.options method=@method reltol=@reltol

Vdd VDD 0 {vdd}
Vss VSS 0 0
@side
Vin @pin 0 PWL(0 @level_before 1n @level_before)
Cload @output 0 1f
Xdut @ports @cell

.control
@points
.endc
.end
