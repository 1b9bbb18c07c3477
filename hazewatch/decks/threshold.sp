* hazewatch threshold deck: @label
.param vdd=@vdd vds=@vds
.lib '@models/cornerMOSlv.lib' @process
@includes
.temp @temp

Vsource source 0 {vdd}
Vdrain drain source {-vds}
Vsg source gate 0
@gate_source
Xdevice drain @device_gate source source @model @parameters

.control
dc Vsg 0 @stop @step
let count = length(v(source))
let index = 0
while index < count
  let gate_volts = v(source)[index] - v(gate)[index]
  let drain_current = i(Vdrain)[index]
  echo "hazewatch s$&index vsg=$&gate_volts current=$&drain_current"
  let index = index + 1
end
.endc
.end
