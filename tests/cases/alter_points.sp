* alter conversion case: two points of a delay deck, each edge's input vector set by alter and each point's load
.param vdd=1.2

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin A 0 PWL(0 0 1n 0)
Cload Y 0 1f
Xdut Y A VDD VSS sg13g2_inv_1

.control
* point p0, first edge from the operating point with the related pin at 0
destroy all
alter @vin[pwl] = [ 0 0 0.05n 0 0.599n 1.2 ]
alter cload = 0.0234p
tran 0.001n 4n 0 0.005n
meas tran delay_first trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
set hw_delay_first = "$&delay_first"
* point p0, second edge from the operating point with the related pin at 1.2
destroy all
alter @vin[pwl] = [ 0 1.2 0.05n 1.2 0.599n 0 ]
tran 0.001n 4n 0 0.005n
meas tran delay_second trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
echo "hazewatch p0 delay_first=$hw_delay_first delay_second=$&delay_second"
* point p1, first edge from the operating point with the related pin at 0
destroy all
alter @vin[pwl] = [ 0 0 0.05n 0 1.305n 1.2 ]
alter cload = 0.108p
tran 0.002n 8n 0 0.005n
meas tran delay_first trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
set hw_delay_first = "$&delay_first"
* point p1, second edge from the operating point with the related pin at 1.2
destroy all
alter @vin[pwl] = [ 0 1.2 0.05n 1.2 1.305n 0 ]
tran 0.002n 8n 0 0.005n
meas tran delay_second trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
echo "hazewatch p1 delay_first=$hw_delay_first delay_second=$&delay_second"
.endc
.end
