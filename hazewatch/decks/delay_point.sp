* point @id, first edge from the operating point with the related pin at @level_before
destroy all
alter @@vin[pwl] = [ 0 @level_before @t1 @level_before @ramp_end @level_after ]
alter cload = @load
tran @step_first @end_first 0 @max_step
meas tran delay_first trig v(@pin) val=@input_mid @input_first=1 targ v(@output) val=@output_mid @output_first=1
meas tran slew_first trig v(@output) val=@output_start_first @output_first=1 targ v(@output) val=@output_end_first @output_first=1
meas tran level_first find v(@output) at=@stop_first
@inner_first
meas tran charge_first integ i(Vin) from=0 to=@stop_first
meas tran half_time_first when v(@pin)=@input_mid @input_first=1
meas tran charge_half_first integ i(Vin) from=0 to=$&half_time_first
meas tran switch_time_first when v(@output)=@output_mid @output_first=1
meas tran charge_switch_first integ i(Vin) from=0 to=$&switch_time_first
meas tran level_switch_first find v(@pin) at=$&switch_time_first
set hw_delay_first = "$&delay_first"
set hw_slew_first = "$&slew_first"
set hw_level_first = "$&level_first"
set hw_charge_first = "$&charge_first"
set hw_charge_half_first = "$&charge_half_first"
set hw_charge_switch_first = "$&charge_switch_first"
set hw_level_switch_first = "$&level_switch_first"
@inner_first_keep
* point @id, second edge from the operating point with the related pin at @level_after
destroy all
alter @@vin[pwl] = [ 0 @level_after @t1 @level_after @ramp_end @level_before ]
tran @step_second @end_second 0 @max_step
meas tran delay_second trig v(@pin) val=@input_mid @input_second=1 targ v(@output) val=@output_mid @output_second=1
meas tran slew_second trig v(@output) val=@output_start_second @output_second=1 targ v(@output) val=@output_end_second @output_second=1
meas tran level_second find v(@output) at=@stop_second
@inner_second
meas tran charge_second integ i(Vin) from=0 to=@stop_second
meas tran half_time_second when v(@pin)=@input_mid @input_second=1
meas tran charge_half_second integ i(Vin) from=0 to=$&half_time_second
meas tran switch_time_second when v(@output)=@output_mid @output_second=1
meas tran charge_switch_second integ i(Vin) from=0 to=$&switch_time_second
meas tran level_switch_second find v(@pin) at=$&switch_time_second
echo "hazewatch @id delay_first=$hw_delay_first slew_first=$hw_slew_first delay_second=$&delay_second slew_second=$&slew_second level_first=$hw_level_first level_second=$&level_second charge_first=$hw_charge_first charge_second=$&charge_second charge_half_first=$hw_charge_half_first charge_half_second=$&charge_half_second charge_switch_first=$hw_charge_switch_first charge_switch_second=$&charge_switch_second level_switch_first=$hw_level_switch_first level_switch_second=$&level_switch_second@inner_echo"
