* Divide-by-two with reset
.subckt divider ck ckb rst_n q qb vdd vss

* Both latches are built here rather than taken from the latch cell, so that rst_n can
* hold each of them statically. In the divide-by-four the clock from the first divider
* stops during reset, and a reset that waited for a clock edge left the phase unknown.

* master, open while ck is low
Nmp1 master_p feedback vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07  $ as the latch cell
Nmp2 master_x ck master_p vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nmn2 master_x ckb master_n vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nmn1 master_n feedback vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nmkp1 master_kp master vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nmkp2 master_x ckb master_kp vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nmkn2 master_x ck master_kn vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nmkn1 master_kn master vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08

* master output, held high while rst_n is low
Nmop1 master master_x vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nmop2 master rst_n vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nmon1 master master_x master_s vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07  $ stacked, twice the fins of the latch inverter
Nmon2 master_s rst_n vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07

* slave, open while ck is high
Nsp1 slave_p master vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nsp2 slave_x ckb slave_p vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nsn2 slave_x ck slave_n vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nsn1 slave_n master vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nskp1 slave_kp slave vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nskp2 slave_x ck slave_kp vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nskn2 slave_x ckb slave_kn vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nskn1 slave_kn slave vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08

* slave output, held high while rst_n is low
Nsop1 slave slave_x vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nsop2 slave rst_n vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nson1 slave slave_x slave_s vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nson2 slave_s rst_n vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07

* feedback
Nfp feedback slave vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nfn feedback slave vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07

* output drivers
Nbp qb slave vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07  $ 30 to 60 clock fins in the demux
Nbn qb slave vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Ndp q qb vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Ndn q qb vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07

* wire loads
Cw_feedback feedback vss {0.15f*wire_scale}
Cw_master_p master_p vss {0.15f*wire_scale}
Cw_master_x master_x vss {0.15f*wire_scale}
Cw_master_n master_n vss {0.15f*wire_scale}
Cw_master_kp master_kp vss {0.15f*wire_scale}
Cw_master_kn master_kn vss {0.15f*wire_scale}
Cw_master master vss {0.15f*wire_scale}
Cw_master_s master_s vss {0.15f*wire_scale}
Cw_slave_p slave_p vss {0.15f*wire_scale}
Cw_slave_x slave_x vss {0.15f*wire_scale}
Cw_slave_n slave_n vss {0.15f*wire_scale}
Cw_slave_kp slave_kp vss {0.15f*wire_scale}
Cw_slave_kn slave_kn vss {0.15f*wire_scale}
Cw_slave slave vss {0.15f*wire_scale}
Cw_slave_s slave_s vss {0.15f*wire_scale}

* starting state, as held by rst_n low with ck low
.nodeset v(master)={vdd} v(slave)={vdd} v(feedback)=0 v(q)={vdd} v(qb)=0
.nodeset v(master_p)={vdd} v(master_x)={vdd} v(master_n)={vdd-0.03} v(master_kp)={vdd} v(master_kn)=0 v(master_s)={vdd-0.03}
.nodeset v(slave_p)={vdd-0.03} v(slave_x)=0 v(slave_n)=0 v(slave_kp)=0.03 v(slave_kn)=0 v(slave_s)=0.03
.ends divider
