* @edge input from the operating point with the input at @level
@restart
tran @step @stop 0 @max_step
meas tran delay_@edge trig v(@input) val=@input_mid @edge=1 targ v(@output) val=@output_mid td=@first @output_edge=1
meas tran level_@edge find v(@output) at=@first
@stage_measures
@keep
