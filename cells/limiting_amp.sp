* limiting amplifier

.subckt limiting_amp in_p in_n zero scan out_p out_n vdd vss

* bias reference
* A resistor reference keeps I x R, and so every common mode, steady over the
* resistor corner.
Rref vdd bias {3.6k*res_scale} $ 123 uA at tt
Nref bias bias vss vss nmos_slvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=2.176e-06 pdej=2.176e-06 $ 3.8 uA/fin, Vgs 0.26 V, mirror error 6.5 % sigma

* stage 1
R1p vdd x_p {600*res_scale} $ A1 2.2, CM 0.48 V at tt keeps both pairs saturated
R1n vdd x_n {600*res_scale}
N1p x_n in_p t1 vss nmos_slvt l=20n nfin=64 asej=5.8752e-14 adej=5.8752e-14 psej=4.352e-06 pdej=4.352e-06 $ gm/ID 16 at 3.7 uA/fin, tables/tt, gm 3.9 mS, 2.5 fF gate
N1n x_p in_n t1 vss nmos_slvt l=20n nfin=64 asej=5.8752e-14 adej=5.8752e-14 psej=4.352e-06 pdej=4.352e-06
Nt1 t1 bias vss vss nmos_slvt l=20n nfin=128 asej=1.17504e-13 adej=1.17504e-13 psej=8.704e-06 pdej=8.704e-06 $ 0.48 mA, 4 x Nref

* stage 2
R2p vdd out_p {340*res_scale} $ A2 3.4, output CM 0.47 V at tt for the slicer pair
R2n vdd out_n {340*res_scale}
N2p out_n x_p t2 vss nmos_slvt l=20n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.36e-05 pdej=1.36e-05 $ gm/ID 17 at 3.3 uA/fin, tables/tt, gm 11 mS into 20 fF of slicers
N2n out_p x_n t2 vss nmos_slvt l=20n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.36e-05 pdej=1.36e-05
Nt2 t2 bias vss vss nmos_slvt l=20n nfin=352 asej=3.23136e-13 adej=3.23136e-13 psej=2.3936e-05 pdej=2.3936e-05 $ 1.33 mA, 11 x Nref

* active feedback from the output into stage 1
* The pair runs at gm/ID 7 so that it stays linear over the output swing. A
* feedback pair that compresses before the gain pairs makes the gain expand.
Nfp x_p out_p t3 vss nmos_slvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07 $ gm/ID 7 at 14 uA/fin, tables/tt, gmf 0.89 mS, loop gain 1.8
Nfn x_n out_n t3 vss nmos_slvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nt3 t3 bias vss vss nmos_slvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=5.44e-06 pdej=5.44e-06 $ 0.25 mA, 2.5 x Nref

* zero-input shorts
* zero high also shorts the stage 1 outputs. That short leaves about 1/14 of
* the offset ahead of stage 2 and opens the feedback loop, so the output short
* only has to hold the rest and stage 2's own offset.
* The shorts are PMOS alone. At the 0.45 to 0.49 V common mode an NMOS fin
* passes 0.17 to 0.38 of a PMOS fin's current and loads the node as much.
Nzero_inv_p zero_b zero vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07 $ 324 fins of gate, outputs settle in 0.2 ns
Nzero_inv_n zero_b zero vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nshort_x x_p zero_b x_n vdd pmos_slvt l=20n nfin=108 asej=9.9144e-14 adej=9.9144e-14 psej=7.344e-06 pdej=7.344e-06 $ 86 ohm at tt, together with the output short leaves 1.3 % of an input offset
Nshort_out out_p zero_b out_n vdd pmos_slvt l=20n nfin=216 asej=1.98288e-13 adej=1.98288e-13 psej=1.4688e-05 pdej=1.4688e-05 $ 43 ohm at tt, stage 2 offset leak 18 %, 3-dB bandwidth 24.1 to 18.6 GHz at ss_hot

* wire loads
Cw_bias bias vss {0.15f*wire_scale}
Cw_x_p x_p vss {0.15f*wire_scale}
Cw_x_n x_n vss {0.15f*wire_scale}
Cw_t1 t1 vss {0.15f*wire_scale}
Cw_t2 t2 vss {0.15f*wire_scale}
Cw_t3 t3 vss {0.15f*wire_scale}
Cw_zero_b zero_b vss {0.15f*wire_scale}

* operating point guesses at the bias
.nodeset v(bias)=0.26 v(x_p)=0.48 v(x_n)=0.48 v(out_p)=0.47 v(out_n)=0.47 v(t1)=0.2 v(t2)=0.22 v(t3)=0.1

.ends limiting_amp
