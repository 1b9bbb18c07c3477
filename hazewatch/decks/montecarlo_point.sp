* point @id, @label, first edge from the operating point with the related pin low
destroy all
@levels
alter @@vin_@pin[pwl] = [ 0 0 @t1 0 @ramp_end @vdd ]
alter cload_@output = @load
tran @step_first @end_first 0 @max_step
meas tran delay_first trig v(@pin) val=@input_mid rise=1 targ v(@output) val=@output_mid @output_first=1
meas tran slew_first trig v(@output) val=@output_start_first @output_first=1 targ v(@output) val=@output_end_first @output_first=1
meas tran level_first find v(@output) at=@stop_first
@inner_first
set hw_delay_first = "$&delay_first"
set hw_slew_first = "$&slew_first"
set hw_level_first = "$&level_first"
@inner_first_keep
* point @id, second edge from the operating point with the related pin high
destroy all
alter @@vin_@pin[pwl] = [ 0 @vdd @t1 @vdd @ramp_end 0 ]
tran @step_second @end_second 0 @max_step
meas tran delay_second trig v(@pin) val=@input_mid fall=1 targ v(@output) val=@output_mid @output_second=1
meas tran slew_second trig v(@output) val=@output_start_second @output_second=1 targ v(@output) val=@output_end_second @output_second=1
meas tran level_second find v(@output) at=@stop_second
@inner_second
echo "hazewatch @id seed=@seed delay_first=$hw_delay_first slew_first=$hw_slew_first delay_second=$&delay_second slew_second=$&slew_second level_first=$hw_level_first level_second=$&level_second@inner_echo"
