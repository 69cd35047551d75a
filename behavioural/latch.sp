* D latch, behavioural
.subckt latch d ck ckb q vdd vss
* track d through a 2 ps RC while ck is above ckb
Btrack vss hold i = 2m*(v(d,vss)-v(hold,vss))*0.5*(1+tanh(50*v(ck,ckb)))
Chold hold vss 1f
Rleak hold vss 1g

* restore to the rails with a few ps of delay
Bout drive vss v = v(vdd,vss)*0.5*(1+tanh(30*(v(hold,vss)-0.5*v(vdd,vss))))
Rout drive q 1k
Cout q vss 3f
.ends latch
