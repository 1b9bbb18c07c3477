* point @id, input @edge from the operating point before it
destroy all
alter @@vin[pwl] = [ 0 @before @t1 @before @ramp_end @after ]
@lumped
tran @step @stop 0 @max_step
meas tran driver_delay_@edge trig v(drive_in) val=@input_mid @edge=1 targ v(middle) val=@middle_mid @middle_edge=1
meas tran driver_slew_@edge trig v(middle) val=@middle_start @middle_edge=1 targ v(middle) val=@middle_end @middle_edge=1
meas tran middle_level_@edge find v(middle) at=@end
@receiver_measures
@keep
