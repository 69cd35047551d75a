* CMOS D latch
.subckt latch d ck ckb q vdd vss

* input clocked inverter, open while ck is high
Nip1 pin d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07  $ stacked pair, 8 to 14 ps clock to q at tt, demux bench
Nip2 x ckb pin vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nin2 x ck nin vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nin1 nin d vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07

* keeper, closed while ck is low
Nkp1 pkeep q vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08  $ weakest, only holds x
Nkp2 x ck pkeep vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nkn2 x ckb nkeep vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nkn1 nkeep q vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08

* output inverter
Nop q x vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07  $ drives two latch inputs and wire
Non q x vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07

* wire loads
Cw_x x vss {0.15f*wire_scale}
Cw_pin pin vss {0.15f*wire_scale}
Cw_nin nin vss {0.15f*wire_scale}
Cw_pkeep pkeep vss {0.15f*wire_scale}
Cw_nkeep nkeep vss {0.15f*wire_scale}

* starting state, q low
* The stack nodes are guessed low. A guess of vdd/2 or vdd for them fell back to gmin
* stepping in the lane at ss_hot.
.nodeset v(q)=0 v(x)={vdd} v(pin)={vdd} v(pkeep)={vdd} v(nin)=0 v(nkeep)=0
.ends latch
