* Clock buffer, behavioural
.subckt clock_buffer in out vdd vss
* non-inverting, about 12 ps from in to out
Binput sense vss v = v(vdd,vss)*0.5*(1+tanh(20*(v(in,vss)-0.5*v(vdd,vss))))
Rdelay sense mid 1k
Cdelay mid vss 10f
Boutput drive vss v = v(vdd,vss)*0.5*(1+tanh(30*(v(mid,vss)-0.5*v(vdd,vss))))
Rout drive out 50
.ends clock_buffer
