* hazewatch delay deck: @cell @pin to @output, side state @state
.param vdd=@vdd
.param slew=1n load=1f ramp=1n t1=0.1n t2=2n
.lib '@models/cornerMOSlv.lib' @process
.include '@netlist'
.temp @temp
.options method=@method reltol=@reltol

Vdd VDD 0 {vdd}
Vss VSS 0 0
@side
Vin @pin 0 PWL(0 @level_before {t1} @level_before {t1+ramp} @level_after {t2} @level_after {t2+ramp} @level_before)
Cload @output 0 {load}
Xdut @ports @cell

.control
@points
.endc
.end
