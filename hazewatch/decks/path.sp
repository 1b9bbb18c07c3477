* hazewatch path deck: @top from @input to @output at @corner
.param vdd=@vdd
.lib '@models/cornerMOSlv.lib' @process
@includes
.temp @temp
.options method=gear reltol=1e-4

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin @input 0 PWL(0 0 @first 0 @first_end {vdd} @second {vdd} @second_end 0)
@sources
@loads
@instances

.control
tran @step @stop 0 @max_step
meas tran delay_rise trig v(@input) val=@input_mid_rise rise=1 targ v(@output) val=@output_mid_rise td=@first @output_edge_rise=1
meas tran delay_fall trig v(@input) val=@input_mid_fall fall=1 targ v(@output) val=@output_mid_fall td=@second @output_edge_fall=1
meas tran level_rise find v(@output) at=@first
meas tran level_fall find v(@output) at=@second
@stage_measures
echo "hazewatch p0 delay_rise=$&delay_rise delay_fall=$&delay_fall level_rise=$&level_rise level_fall=$&level_fall@stage_echo"
.endc
.end
