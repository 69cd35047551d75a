* NAND SR latch

.subckt sr_latch s r q qb vdd vss

* Set NAND, q = not (s and qb)
* The input drives the bottom of the stack. On top, its gate charge would follow
* the latch state and favour the held decision by more than 2 mV.
Nset_up q s vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07 $ slvt, a 2 mV decision reaches q 14 ps after the StrongARM output at tt
Nset_hold q qb vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nset_top q qb set_mid vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07 $ small stack, the pull device does the fast fall
Nset_bottom set_mid s vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07

* Reset NAND, qb = not (r and q)
Nreset_up qb r vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nreset_hold qb q vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nreset_top qb q reset_mid vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nreset_bottom reset_mid r vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07

* Direct pull-down of the opposite output
* Each input also pulls the other output low through an inverter, so q falls in
* one stage instead of waiting for qb. This saved 8 ps on a falling q at tt.
Nset_inv_n set_b s vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07 $ drives one 6-fin gate
Nset_inv_p set_b s vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nset_pull qb set_b vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07 $ overpowers the 4-fin hold PMOS
Nreset_inv_n reset_b r vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nreset_inv_p reset_b r vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nreset_pull q reset_b vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07

* Even out the input load
* The pull-up on each input sees its output at vdd when the decision repeats and
* at vss when it changes, and its gate charge differs by about a third between
* the two. A PMOS capacitor on the opposite output takes up the difference, which
* moved the threshold by 1.25 mV with the previous decision at ss_hot.
Nset_even qb s qb vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08 $ a third of the 4-fin pull-up, 0.25 mV or less left at ss_hot
Nreset_even q r q vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08

* Wire loads
Cw_set_mid set_mid vss {0.15f*wire_scale}
Cw_reset_mid reset_mid vss {0.15f*wire_scale}
Cw_set_b set_b vss {0.15f*wire_scale}
Cw_reset_b reset_b vss {0.15f*wire_scale}

* starting state, q low while both inputs are high
.nodeset v(q)=0 v(qb)={vdd} v(set_b)=0 v(reset_b)=0 v(set_mid)=0 v(reset_mid)=0

.ends sr_latch
