* Divide by two, behavioural
.subckt divider ck ckb rst_n q qb vdd vss
* Both latches are written out here so that rst_n holds each of them high, as in the
* transistor cell, also while the clock is stopped.
Breset reset vss v = 0.5*(1-tanh(30*(v(rst_n,vss)-0.5*v(vdd,vss))))

* master, open while ck is low
Bmaster vss master_hold i = 2m*(v(feedback,vss)-v(master_hold,vss))*0.5*(1+tanh(50*v(ckb,ck))) + 2m*(v(vdd,vss)-v(master_hold,vss))*v(reset,vss)
Cmaster master_hold vss 1f
Bmaster_out master vss v = v(vdd,vss)*0.5*(1+tanh(30*(v(master_hold,vss)-0.5*v(vdd,vss))))

* slave, open while ck is high
Bslave vss slave_hold i = 2m*(v(master,vss)-v(slave_hold,vss))*0.5*(1+tanh(50*v(ck,ckb))) + 2m*(v(vdd,vss)-v(slave_hold,vss))*v(reset,vss)
Cslave slave_hold vss 1f
Bslave_out drive vss v = v(vdd,vss)*0.5*(1+tanh(30*(v(slave_hold,vss)-0.5*v(vdd,vss))))
Rout drive q 1k
Cout q vss 3f

* feedback and complement
Bfeedback feedback vss v = v(vdd,vss)-v(q,vss)
Bqb qb vss v = v(vdd,vss)-v(q,vss)
.ends divider
