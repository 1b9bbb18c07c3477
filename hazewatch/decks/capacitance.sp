* hazewatch capacitance deck: @cell @pin to @output, side state @state, at @corner, the input charge through a series probe
.param vdd=@vdd
.lib '@models/cornerMOSlv.lib' @process
.include '@netlist'
.temp @temp
.options method=gear reltol=1e-5

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin drive 0 PWL(0 0 1n 0)
* The probe's nodes run against the current, so its integral takes the sign of i(Vin) in the bench's deck
Vprobe probe_out drive 0
@instance
Cload @output 0 @load

.control
@edges
echo "hazewatch p0@echo"
.endc
.end
