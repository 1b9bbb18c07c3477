* hazewatch path deck: @top from @input to @output at @corner
.param vdd=@vdd
.param before=0 after=@vdd first=@first ramp=@ramp_rise
.lib '@models/cornerMOSlv.lib' @process
@includes
.temp @temp
.options method=gear reltol=1e-4

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin @input 0 PWL(0 {before} {first} {before} {first+ramp} {after})
@sources
@loads
@instances

.control
* rising input from the operating point with the input low
tran @step_rise @stop_rise 0 @max_step
meas tran delay_rise trig v(@input) val=@input_mid_rise rise=1 targ v(@output) val=@output_mid_rise td=@first @output_edge_rise=1
meas tran level_rise find v(@output) at=@first
@stage_measures_rise
set hw_delay_rise = "$&delay_rise"
set hw_level_rise = "$&level_rise"
@stage_keep_rise
* falling input from the operating point with the input high
destroy all
alterparam before=@vdd
alterparam after=0
alterparam ramp=@ramp_fall
reset
tran @step_fall @stop_fall 0 @max_step
meas tran delay_fall trig v(@input) val=@input_mid_fall fall=1 targ v(@output) val=@output_mid_fall td=@first @output_edge_fall=1
meas tran level_fall find v(@output) at=@first
@stage_measures_fall
echo "hazewatch p0 delay_rise=$hw_delay_rise delay_fall=$&delay_fall level_rise=$hw_level_rise level_fall=$&level_fall@stage_echo"
.endc
.end
