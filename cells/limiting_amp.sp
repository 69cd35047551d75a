* limiting amplifier

.subckt limiting_amp in_p in_n zero scan out_p out_n vdd vss

* bias reference
* A resistor reference keeps I x R, and so every common mode, steady over the
* resistor corner.
Rref vdd bias {3.6k*res_scale} $ 123 uA at tt
Nref bias bias vss vss nmos_slvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=2.176e-06 pdej=2.176e-06 $ 3.8 uA/fin, Vgs 0.26 V, mirror error 6.5 % sigma

* scan select
* scan high opens the source short and moves 26 of the feedback tail's 80 fins
* into stage 1. The stage 1 loads carry the same current in both modes, so no
* common mode moves.
Nscan_inv_p scan_b scan vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nscan_inv_n scan_b scan vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nsel_scan bias scan g_scan vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Noff_scan g_scan scan_b vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nsel_full bias scan_b g_full vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Noff_full g_full scan vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07

* stage 1
R1p vdd x_p {600*res_scale} $ A1 2.2, CM 0.48 V at tt keeps both pairs saturated
R1n vdd x_n {600*res_scale}
N1p x_n in_p s1_p vss nmos_slvt l=20n nfin=70 asej=6.426e-14 adej=6.426e-14 psej=4.76e-06 pdej=4.76e-06 $ gm/ID 16, 70 fins make up the source short's 6 % loss of gain
N1n x_p in_n s1_n vss nmos_slvt l=20n nfin=70 asej=6.426e-14 adej=6.426e-14 psej=4.76e-06 pdej=4.76e-06
Nt1p s1_p bias vss vss nmos_slvt l=20n nfin=64 asej=5.8752e-14 adej=5.8752e-14 psej=4.352e-06 pdej=4.352e-06 $ 0.24 mA each, 2 x Nref
Nt1n s1_n bias vss vss nmos_slvt l=20n nfin=64 asej=5.8752e-14 adej=5.8752e-14 psej=4.352e-06 pdej=4.352e-06
Nt1sp s1_p g_scan vss vss nmos_slvt l=20n nfin=13 asej=1.1934e-14 adej=1.1934e-14 psej=8.84e-07 pdej=8.84e-07 $ scan only, half of Nt3s
Nt1sn s1_n g_scan vss vss nmos_slvt l=20n nfin=13 asej=1.1934e-14 adej=1.1934e-14 psej=8.84e-07 pdej=8.84e-07
Rdeg s1_p s1_n {600*res_scale} $ scan gain 1.44 at tt
Nshort_s s1_p scan_b s1_n vss nmos_slvt l=20n nfin=256 asej=2.35008e-13 adej=2.35008e-13 psej=1.7408e-05 pdej=1.7408e-05 $ 24 ohm at tt, small enough in junction area to keep the scan response flat to 13 GHz

* stage 2
R2p vdd out_p {340*res_scale} $ A2 3.4, output CM 0.47 V at tt for the slicer pair
R2n vdd out_n {340*res_scale}
N2p out_n x_p t2 vss nmos_slvt l=20n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.36e-05 pdej=1.36e-05 $ gm/ID 17 at 3.3 uA/fin, tables/tt, gm 11 mS into 20 fF of slicers
N2n out_p x_n t2 vss nmos_slvt l=20n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.36e-05 pdej=1.36e-05
Nt2 t2 bias vss vss nmos_slvt l=20n nfin=352 asej=3.23136e-13 adej=3.23136e-13 psej=2.3936e-05 pdej=2.3936e-05 $ 1.33 mA, 11 x Nref

* active feedback from the output into stage 1
* The pair runs at gm/ID 7 so that it stays linear over the output swing. A
* feedback pair that compresses before the gain pairs makes the gain expand.
* In scan mode that expansion is kept on purpose, at 54 of the 80 tail fins.
* It cancels the compression of both stages to within 4.1 % at 200 mV out.
* Nt3 and Nt3s sit at the edge of triode at full gain. t3 is 97, 84 and 88 mV
* against saturation voltages of 103, 118 and 99 mV at tt, ss_hot and ss_cold,
* so the tail carries 0.255, 0.190 and 0.195 mA, not 2.5 x Nref. The full-gain
* figures are measured with that current.
Nfp x_p out_p t3 vss nmos_slvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07 $ gm/ID 7 at 14 uA/fin, tables/tt, gmf 0.89 mS, loop gain 1.8
Nfn x_n out_n t3 vss nmos_slvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nt3 t3 bias vss vss nmos_slvt l=20n nfin=54 asej=4.9572e-14 adej=4.9572e-14 psej=3.672e-06 pdej=3.672e-06 $ 0.17 mA in both modes
Nt3s t3 g_full vss vss nmos_slvt l=20n nfin=26 asej=2.3868e-14 adej=2.3868e-14 psej=1.768e-06 pdej=1.768e-06 $ 0.08 mA at full gain only, 80 fins in all as 2.5 x Nref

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
Cw_s1_p s1_p vss {0.15f*wire_scale}
Cw_s1_n s1_n vss {0.15f*wire_scale}
Cw_t2 t2 vss {0.15f*wire_scale}
Cw_t3 t3 vss {0.15f*wire_scale}
Cw_zero_b zero_b vss {0.15f*wire_scale}
Cw_scan_b scan_b vss {0.15f*wire_scale}
Cw_g_scan g_scan vss {0.15f*wire_scale}
Cw_g_full g_full vss {0.15f*wire_scale}

* operating point guesses at the bias
.nodeset v(bias)=0.26 v(x_p)=0.48 v(x_n)=0.48 v(out_p)=0.47 v(out_n)=0.47 v(s1_p)=0.2 v(s1_n)=0.2 v(t2)=0.22 v(t3)=0.1

.ends limiting_amp
