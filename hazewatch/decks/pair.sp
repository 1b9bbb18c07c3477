* hazewatch pair deck: @driver_label at @corner into @receiver_label
.param vdd=@vdd
.param before=0 after=@vdd ramp=1n lumped=1f t1=@t1
.lib '@models/cornerMOSlv.lib' @process
@includes
.temp @temp
.options method=@method reltol=@reltol

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin drive_in 0 PWL(0 {before} {t1} {before} {t1+ramp} {after})
@driver
Vprobe middle receive_in 0
@receiver

.control
@points
.endc
.end
