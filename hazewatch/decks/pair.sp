* hazewatch pair deck: @driver_label at @corner into @receiver_label
.param vdd=@vdd
.lib '@models/cornerMOSlv.lib' @process
@includes
.temp @temp
.options method=@method reltol=@reltol

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin drive_in 0 PWL(0 0 1n 0)
@driver
Vprobe middle receive_in 0
@receiver

.control
@points
.endc
.end
