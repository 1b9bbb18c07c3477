* hazewatch delay deck: @cell @pin to @output, side state @state
.param vdd=@vdd
.param slew=1n load=1f ramp=1n t1=0.1n before=@level_before after=@level_after
.lib '@models/cornerMOSlv.lib' @process
.include '@netlist'
.temp @temp
.options method=@method reltol=@reltol

Vdd VDD 0 {vdd}
Vss VSS 0 0
@side
Vin @pin 0 PWL(0 {before} {t1} {before} {t1+ramp} {after})
Cload @output 0 {load}
Xdut @ports @cell

.control
@points
.endc
.end
