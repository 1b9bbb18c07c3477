* point @id
destroy all
alterparam slew=@slew
alterparam load=@load
alterparam ramp=@ramp
alterparam t1=@t1
alterparam t2=@t2
reset
tran @step @stop 0 @max_step
meas tran delay_first trig v(@pin) val=@input_mid @input_first=1 targ v(@output) val=@output_mid @output_first=1
meas tran slew_first trig v(@output) val=@output_start_first @output_first=1 targ v(@output) val=@output_end_first @output_first=1
meas tran delay_second trig v(@pin) val=@input_mid td=@t2 @input_second=1 targ v(@output) val=@output_mid td=@t2 @output_second=1
meas tran slew_second trig v(@output) val=@output_start_second td=@t2 @output_second=1 targ v(@output) val=@output_end_second td=@t2 @output_second=1
meas tran level_first find v(@output) at=@t1
meas tran level_second find v(@output) at=@t2
@inner_measures
meas tran charge_first integ i(Vin) from=@t1 to=@t2
meas tran charge_second integ i(Vin) from=@t2 to=@stop
echo "hazewatch @id delay_first=$&delay_first slew_first=$&slew_first delay_second=$&delay_second slew_second=$&slew_second level_first=$&level_first level_second=$&level_second charge_first=$&charge_first charge_second=$&charge_second@inner_echo"
