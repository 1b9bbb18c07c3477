* point @id, input @edge from the operating point before it
destroy all
alter @@vin[pwl] = [ 0 @before @t1 @before @ramp_end @after ]
tran @step @stop 0 @max_step
meas tran charge_@name integ i(Vprobe) from=0 to=@end
meas tran half_time_@name when v(probe_out)=@input_mid @edge=1
meas tran charge_half_@name integ i(Vprobe) from=0 to=$&half_time_@name
meas tran switch_time_@name when v(@output)=@output_mid @output_edge=1
meas tran charge_switch_@name integ i(Vprobe) from=0 to=$&switch_time_@name
meas tran level_switch_@name find v(probe_out) at=$&switch_time_@name
meas tran output_level_@name find v(@output) at=@end
@keep
