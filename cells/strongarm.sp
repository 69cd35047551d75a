* StrongARM with trim pair

.subckt strongarm in_p in_n trim_p trim_n clk out_p out_n vdd vss

* Tail switch
Ntail tail clk vss vss nmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06 $ 12 fins are 3 ps slower at ss_cold, 28 save 2 ps for 40 % more clock load, sweep

* Input pair
* The pair drains x_n on the in_p side, so out_n falls when in_p is above in_n.
Nin_p x_n in_p tail vss nmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=8.16e-07 pdej=8.16e-07 $ slvt for 0.44 V of input CM at ss_hot, 8 fins are 2.4 ps slower at ss_cold, 8.7 mV sigma
Nin_n x_p in_n tail vss nmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=8.16e-07 pdej=8.16e-07

* Trim pair
* A copy of the input pair at the same common mode flips the decision at exactly
* in_p - in_n = -(trim_p - trim_n), whatever the pair's curvature. A common-mode
* gap between the two pairs scales the trim step instead, by about 10 % for 29 mV
* at ss_cold.
Ntrim_p x_n trim_p tail vss nmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=8.16e-07 pdej=8.16e-07 $ equal to the input pair
Ntrim_n x_p trim_n tail vss nmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=8.16e-07 pdej=8.16e-07

* Cross-coupled latch
Nlatch_n out_n out_p x_n vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07 $ slvt saves 3 ps over lvt at 2 mV, 4 fins are 2.7 ps slower at ss_cold, sweep
Nlatch_p out_p out_n x_p vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nload_n out_n out_p vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07 $ 4 fins against about 0.6 fF of SR latch input on each output
Nload_p out_p out_n vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07

* Reset
* x_p and x_n have no switch to vdd. They charge through the latch NMOS to about
* vdd - Vt, which saved 7 ps at 2 mV at tt. That charge comes late on the side
* whose output fell, so both pairs of nodes are shorted during reset to keep the
* last decision from biasing the next.
Nreset_n out_n clk vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07 $ outputs back near vdd within the 62.5 ps reset at ss
Nreset_p out_p clk vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nequal_out out_p clk out_n vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07 $ removes the 38 mV left between the outputs at ss_hot
Nequal_x x_p clk x_n vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07 $ slvt conducts at the 0.45 V of the inner nodes

* Wire loads
Cw_tail tail vss {0.15f*wire_scale}
Cw_x_p x_p vss {0.15f*wire_scale}
Cw_x_n x_n vss {0.15f*wire_scale}

* operating point guesses, in reset with clk low
.nodeset v(out_p)={vdd} v(out_n)={vdd} v(x_p)={vdd} v(x_n)={vdd} v(tail)=0.55

.ends strongarm
