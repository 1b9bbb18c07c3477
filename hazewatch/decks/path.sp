* hazewatch path deck: @top from @input to @output at @corner
.param vdd=@vdd
.lib '@models/cornerMOSlv.lib' @process
@includes
.temp @temp
.options method=gear reltol=1e-4

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin @input 0 PWL(0 @before @start @before @ramp_end @after)
@sources
@loads
@instances

.control
@runs
echo "hazewatch p0@echo"
.endc
.end
