* StrongARM with trim pair

.subckt strongarm in_p in_n trim_p trim_n clk out_p out_n vdd vss

* Tail switch
Ntail tail clk vss vss nmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06 $ 12 fins are 3 ps slower at ss_cold, 28 save 2 ps for 40 % more clock load, sweep

* Input pair
* The pair drains x_n on the in_p side, so out_n falls when in_p is above in_n.
Nin_p x_n in_p tail vss nmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=8.16e-07 pdej=8.16e-07 $ slvt for 0.44 V of input CM at ss_hot, 8 fins are 2.4 ps slower at ss_cold, 8.7 mV sigma
Nin_n x_p in_n tail vss nmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=8.16e-07 pdej=8.16e-07

* Trim pair
* Two thirds of the input pair at the same common mode, so it takes 40 % of the
* tail current and the flip lies at about 0.7 of the DAC's differential output.
Ntrim_p x_n trim_p tail vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07 $ 12 fins added 12 mV sigma and took half the tail current
Ntrim_n x_p trim_n tail vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07

* Cross-coupled latch
Nlatch_n out_n out_p x_n vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07 $ slvt saves 3 ps over lvt at 2 mV, 4 fins are 2.7 ps slower at ss_cold, sweep
Nlatch_p out_p out_n x_p vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nload_n out_n out_p vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07 $ 4 fins against about 0.6 fF of SR latch input on each output
Nload_p out_p out_n vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07

* Reset
* Every node that holds the last decision is pulled to vdd and shorted to its
* partner while clk is low. With the inner nodes only shorted, the side whose
* output fell started the next evaluation lower, which moved the threshold by
* about 1 mV with the previous decision at ss_hot.
Nreset_n out_n clk vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07 $ outputs back near vdd within the 62.5 ps reset at ss
Nreset_p out_p clk vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nreset_xn x_n clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07 $ 2 fins, inner nodes at vdd within the reset at ss
Nreset_xp x_p clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nequal_out out_p clk out_n vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07 $ removes the 38 mV left between the outputs at ss_hot
Nequal_x x_p clk x_n vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07

* Wire loads
Cw_tail tail vss {0.15f*wire_scale}
Cw_x_p x_p vss {0.15f*wire_scale}
Cw_x_n x_n vss {0.15f*wire_scale}

* operating point guesses, in reset with clk low
.nodeset v(out_p)={vdd} v(out_n)={vdd} v(x_p)={vdd} v(x_n)={vdd} v(tail)=0.55

.ends strongarm
