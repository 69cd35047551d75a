* CTLE stage
.subckt ctle_stage in_p in_n out_p out_n code0 code1 code2 code3 mute vdd vss

* loads, 0.62 mA per side for an output common mode near 0.47 V
Rload_p vdd out_p {370*res_scale}
Rload_n vdd out_n {370*res_scale}

* input pair, gm/ID 14 at 5.2 uA per fin, source near 0.20 V
* The wide pair lifts the sources so that the tails stay out of triode with the
* resistors 15 % low, where a 64-fin pair left them at 0.66 kohm.
Nin_p out_n in_p source_p vss nmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=6.528e-06 pdej=6.528e-06
Nin_n out_p in_n source_n vss nmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=6.528e-06 pdej=6.528e-06

* degeneration, gm*Rs/2 = 2.7 at tt, 2.4 with the tails' 2.6 kohm across it
Rdegen source_p source_n {800*res_scale}

* Cs array, 10.4 fF differential per LSB, switch on-resistance times C near 4 ps
Cdegen0_p source_p degen0_p {20.8f*cap_scale}
Cdegen0_n source_n degen0_n {20.8f*cap_scale}
Ndegen0_p degen0_p code0 vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.632e-06 pdej=1.632e-06
Ndegen0_n degen0_n code0 vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.632e-06 pdej=1.632e-06
Cdegen1_p source_p degen1_p {41.6f*cap_scale}
Cdegen1_n source_n degen1_n {41.6f*cap_scale}
Ndegen1_p degen1_p code1 vss vss nmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.264e-06 pdej=3.264e-06
Ndegen1_n degen1_n code1 vss vss nmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.264e-06 pdej=3.264e-06
Cdegen2_p source_p degen2_p {83.2f*cap_scale}
Cdegen2_n source_n degen2_n {83.2f*cap_scale}
Ndegen2_p degen2_p code2 vss vss nmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=6.528e-06 pdej=6.528e-06
Ndegen2_n degen2_n code2 vss vss nmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=6.528e-06 pdej=6.528e-06
Cdegen3_p source_p degen3_p {166.4f*cap_scale}
Cdegen3_n source_n degen3_n {166.4f*cap_scale}
Ndegen3_p degen3_p code3 vss vss nmos_lvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.306e-05 pdej=1.306e-05
Ndegen3_n degen3_n code3 vss vss nmos_lvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.306e-05 pdej=1.306e-05

* split tails, 12 times the reference, 0.50 mA each at 0.20 V drain
Ntail_p source_p bias_main vss vss nmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=6.528e-06 pdej=6.528e-06
Ntail_n source_n bias_main vss vss nmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=6.528e-06 pdej=6.528e-06

* negative capacitance pair, gm*RL = 0.63 < 1 keeps the NC pole in the left half plane for any C_NC
Nneg_p out_p out_n neg_p vss nmos_slvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.632e-06 pdej=1.632e-06
Nneg_n out_n out_p neg_n vss nmos_slvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.632e-06 pdej=1.632e-06

* negative capacitance tails, 3 times the reference, 0.12 mA each
Nnegtail_p neg_p bias vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.632e-06 pdej=1.632e-06
Nnegtail_n neg_n bias vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.632e-06 pdej=1.632e-06

* C_NC array, 0.3 fF differential per LSB
* Code 15 gives 4.5 fF and leaves at least 5 fF of net output capacitance per side.
Cneg0_p neg_p neg0_p {0.6f*cap_scale}
Cneg0_n neg_n neg0_n {0.6f*cap_scale}
Nneg0_p neg0_p code0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nneg0_n neg0_n code0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Cneg1_p neg_p neg1_p {1.2f*cap_scale}
Cneg1_n neg_n neg1_n {1.2f*cap_scale}
Nneg1_p neg1_p code1 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nneg1_n neg1_n code1 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Cneg2_p neg_p neg2_p {2.4f*cap_scale}
Cneg2_n neg_n neg2_n {2.4f*cap_scale}
Nneg2_p neg2_p code2 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07
Nneg2_n neg2_n code2 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07
Cneg3_p neg_p neg3_p {4.8f*cap_scale}
Cneg3_n neg_n neg3_n {4.8f*cap_scale}
Nneg3_p neg3_p code3 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.088e-06 pdej=1.088e-06
Nneg3_n neg3_n code3 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.088e-06 pdej=1.088e-06

* bias reference, 44 uA into an 8-fin diode at 0.35 V
* The load drop is then a resistor ratio, so the output common mode holds over corners.
Rbias vdd bias {8k*res_scale}
Nbias bias bias vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07

* mirror gate hold, 50 fF against kickback from the tail drains
Cbias bias vss {50f*cap_scale}

* mute inverter, 2 fins, drives only the pass gate and the short
Nmute_n mute_b mute vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nmute_p mute_b mute vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07

* pass gate to the main tails, 4 fins against about 9 fF of tail gates
Npass_n bias mute_b bias_main vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Npass_p bias mute bias_main vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07

* tail gate pull-down when muted, 2 fins
Ntail_off bias_main mute vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07

* dummy pair, one tail current per side at 0.5 V gate drive
Ndummy_p out_p mute dummy vss nmos_slvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.632e-06 pdej=1.632e-06
Ndummy_n out_n mute dummy vss nmos_slvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.632e-06 pdej=1.632e-06

* dummy tail, 24 times the reference
Ndummy_tail dummy bias vss vss nmos_lvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.306e-05 pdej=1.306e-05

* output short when muted, 64 fins for about 150 ohm
* It takes the Cgd feedthrough of the idle input pair down by 12 dB.
Nshort out_p mute_b out_n vdd pmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=4.352e-06 pdej=4.352e-06

* wire loads
Cw_source_p source_p vss {0.15f*wire_scale}
Cw_source_n source_n vss {0.15f*wire_scale}
Cw_neg_p neg_p vss {0.15f*wire_scale}
Cw_neg_n neg_n vss {0.15f*wire_scale}
Cw_bias bias vss {0.15f*wire_scale}
Cw_bias_main bias_main vss {0.15f*wire_scale}
Cw_mute_b mute_b vss {0.15f*wire_scale}
Cw_dummy dummy vss {0.15f*wire_scale}
Cw_degen0_p degen0_p vss {0.15f*wire_scale}
Cw_degen0_n degen0_n vss {0.15f*wire_scale}
Cw_degen1_p degen1_p vss {0.15f*wire_scale}
Cw_degen1_n degen1_n vss {0.15f*wire_scale}
Cw_degen2_p degen2_p vss {0.15f*wire_scale}
Cw_degen2_n degen2_n vss {0.15f*wire_scale}
Cw_degen3_p degen3_p vss {0.15f*wire_scale}
Cw_degen3_n degen3_n vss {0.15f*wire_scale}
Cw_neg0_p neg0_p vss {0.15f*wire_scale}
Cw_neg0_n neg0_n vss {0.15f*wire_scale}
Cw_neg1_p neg1_p vss {0.15f*wire_scale}
Cw_neg1_n neg1_n vss {0.15f*wire_scale}
Cw_neg2_p neg2_p vss {0.15f*wire_scale}
Cw_neg2_n neg2_n vss {0.15f*wire_scale}
Cw_neg3_p neg3_p vss {0.15f*wire_scale}
Cw_neg3_n neg3_n vss {0.15f*wire_scale}

* operating point guesses at the bias with mute low
* The kit's BSIM-CMG model takes unlimited Newton steps, so the operating point converges
* without gmin stepping only from a guess near the answer at every transistor node.
.nodeset v(out_p)=0.46 v(out_n)=0.46 v(source_p)=0.15 v(source_n)=0.15 v(neg_p)=0.18 v(neg_n)=0.18
.nodeset v(bias)=0.35 v(bias_main)=0.35 v(mute_b)={vdd} v(dummy)=0
.nodeset v(degen0_p)=0 v(degen0_n)=0 v(degen1_p)=0 v(degen1_n)=0 v(degen2_p)=0 v(degen2_n)=0 v(degen3_p)=0 v(degen3_n)=0
.nodeset v(neg0_p)=0 v(neg0_n)=0 v(neg1_p)=0 v(neg1_n)=0 v(neg2_p)=0 v(neg2_n)=0 v(neg3_p)=0 v(neg3_n)=0
.ends ctle_stage
