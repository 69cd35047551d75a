* Trim DAC

.subckt trim_dac t0 t1 t2 t3 t4 t5 t6 range sense_p sense_n trim_p trim_n vdd vss

* P ladder, R-2R from the drivers
* The p ladder carries the offset-binary code and ends in a 2R leg to vss. The n
* ladder carries its complement and ends in a 2R leg to vdd, which takes out the
* half step that a complemented code would leave at code 0.
Nlegp0_n drive_p0 bitb0 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07 $ 0.9 kohm on, taken out of the leg resistor, 2 fins left 1.3 mV at code 0 at ss 100 C with low passives
Nlegp0_p drive_p0 bitb0 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07 $ 0.8 kohm on, matches the NMOS
Nlegp1_n drive_p1 bitb1 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegp1_p drive_p1 bitb1 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegp2_n drive_p2 bitb2 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegp2_p drive_p2 bitb2 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegp3_n drive_p3 bitb3 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegp3_p drive_p3 bitb3 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegp4_n drive_p4 bitb4 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegp4_p drive_p4 bitb4 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegp5_n drive_p5 bitb5 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegp5_p drive_p5 bitb5 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegp6_n drive_p6 t6 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegp6_p drive_p6 t6 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Rleg_p0 drive_p0 ladder_p0 {39.1k*res_scale} $ 40k leg less the driver
Rleg_p1 drive_p1 ladder_p1 {39.1k*res_scale}
Rleg_p2 drive_p2 ladder_p2 {39.1k*res_scale}
Rleg_p3 drive_p3 ladder_p3 {39.1k*res_scale}
Rleg_p4 drive_p4 ladder_p4 {39.1k*res_scale}
Rleg_p5 drive_p5 ladder_p5 {39.1k*res_scale}
Rleg_p6 drive_p6 ladder_p6 {39.1k*res_scale}
Rser_p0 ladder_p0 ladder_p1 {20k*res_scale}
Rser_p1 ladder_p1 ladder_p2 {20k*res_scale}
Rser_p2 ladder_p2 ladder_p3 {20k*res_scale}
Rser_p3 ladder_p3 ladder_p4 {20k*res_scale}
Rser_p4 ladder_p4 ladder_p5 {20k*res_scale}
Rser_p5 ladder_p5 ladder_p6 {20k*res_scale}
Nend_p end_p vdd vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07 $ same on-resistance as a leg driver
Rend_p end_p ladder_p0 {39.1k*res_scale}

* N ladder, R-2R from the drivers
Nlegn0_n drive_n0 t0 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07 $ 0.9 kohm on, taken out of the leg resistor, as on the p ladder
Nlegn0_p drive_n0 t0 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07 $ 0.8 kohm on, matches the NMOS
Nlegn1_n drive_n1 t1 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegn1_p drive_n1 t1 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegn2_n drive_n2 t2 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegn2_p drive_n2 t2 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegn3_n drive_n3 t3 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegn3_p drive_n3 t3 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegn4_n drive_n4 t4 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegn4_p drive_n4 t4 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegn5_n drive_n5 t5 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegn5_p drive_n5 t5 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegn6_n drive_n6 tb6 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegn6_p drive_n6 tb6 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Rleg_n0 drive_n0 ladder_n0 {39.1k*res_scale}
Rleg_n1 drive_n1 ladder_n1 {39.1k*res_scale}
Rleg_n2 drive_n2 ladder_n2 {39.1k*res_scale}
Rleg_n3 drive_n3 ladder_n3 {39.1k*res_scale}
Rleg_n4 drive_n4 ladder_n4 {39.1k*res_scale}
Rleg_n5 drive_n5 ladder_n5 {39.1k*res_scale}
Rleg_n6 drive_n6 ladder_n6 {39.1k*res_scale}
Rser_n0 ladder_n0 ladder_n1 {20k*res_scale}
Rser_n1 ladder_n1 ladder_n2 {20k*res_scale}
Rser_n2 ladder_n2 ladder_n3 {20k*res_scale}
Rser_n3 ladder_n3 ladder_n4 {20k*res_scale}
Rser_n4 ladder_n4 ladder_n5 {20k*res_scale}
Rser_n5 ladder_n5 ladder_n6 {20k*res_scale}
Nend_n end_n vss vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Rend_n end_n ladder_n0 {39.1k*res_scale}

* Complement the code
* These inverters stay after the ladders. Listed first, they left the first
* direct Newton step of a DC sweep at ss_cold on a singular pivot.
Nbitb0_n bitb0 t0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08 $ drives a 6-fin and a 9-fin gate, static
Nbitb0_p bitb0 t0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbitb1_n bitb1 t1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbitb1_p bitb1 t1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbitb2_n bitb2 t2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbitb2_p bitb2 t2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbitb3_n bitb3 t3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbitb3_p bitb3 t3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbitb4_n bitb4 t4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbitb4_p bitb4 t4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbitb5_n bitb5 t5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbitb5_p bitb5 t5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar6_n tb6 t6 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar6_p tb6 t6 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08

* Scale each ladder and follow the amplifier's common mode
* The ladders' own common mode is vdd/2, so a servo moves the lift node until the
* DAC's common mode equals the amplifier's. The resistors alone set the scale,
* 0.433 of the ladder swing in the coarse range and 0.2165 in the fine range, so
* a coarse step is two fine steps. Both lift resistors meet at one node, so the
* lift device carries common-mode current only and its output resistance stays
* out of the scale.
Rscale_p ladder_p6 trim_p {30k*res_scale} $ 50k with the ladder's own 20k
Rtop_p vdd trim_p {61.7k*res_scale} $ takes most of the lift, so the lift stays 0.12 V below vdd at ss_cold with 27 mV more common mode
Rlift_p lift trim_p {125k*res_scale} $ 2.6 mV of lift for each mV of common mode in the coarse range
Rsense_p trim_p dac_cm {500k*res_scale} $ pole with the OTA gate above 200 MHz
Nfine_top_p top_p range lift vdd pmos_slvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=1.088e-06 pdej=1.088e-06 $ about 0.9 kohm at 0.45 V, taken out of Rfine_top
Rfine_top_p top_p trim_p {20.75k*res_scale} $ halves the scale in the fine range, lift near the common mode
Chold_p trim_p vss {16f*cap_scale} $ absorbs the trim pair's kickback

Rscale_n ladder_n6 trim_n {30k*res_scale} $ 50k with the ladder's own 20k
Rtop_n vdd trim_n {61.7k*res_scale}
Rlift_n lift trim_n {125k*res_scale}
Rsense_n trim_n dac_cm {500k*res_scale}
Nfine_top_n top_n range lift vdd pmos_slvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=1.088e-06 pdej=1.088e-06
Rfine_top_n top_n trim_n {20.75k*res_scale}
Chold_n trim_n vss {16f*cap_scale} $ absorbs the trim pair's kickback

* Sense the amplifier's common mode
Rla_p sense_p la_cm {500k*res_scale} $ 0.1 % of the amplifier's 340 ohm load
Rla_n sense_n la_cm {500k*res_scale}

* Bias the servo
* Every mirror device sits on a 0.1 V source resistor. Without it a 21 mV threshold
* mismatch in weak inversion doubled the OTA's tail current, which left its loads
* in triode and the lift stuck at vdd on 4 of 32 seeds at ss_cold.
Rbias vdd bias {330k*res_scale} $ 1 uA at tt
Nbias bias bias bias_source vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Rbias_source bias_source vss {100k*res_scale}
Ntail tail bias tail_source vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07 $ 2 uA
Rtail_source tail_source vss {50k*res_scale}

* Servo amplifier
* The mirror side takes the DAC's common mode, so the gate falls and the lift
* rises when the DAC sits below the amplifier. The amplifier's offset becomes a
* common-mode gap, about 6 mV sigma, which scales the trim step by about 2 %.
* Each input device is a stack of two, because one 20 nm device gave the loop
* too little gain to reach the gate voltage that the coarse range needs at ff
* and 100 C.
Nota_dac mirror dac_cm stack_mirror vss nmos_slvt l=20n nfin=64 asej=5.8752e-14 adej=5.8752e-14 psej=4.352e-06 pdej=4.352e-06 $ stacked on the rvt device for gain
Nota_dac_lower stack_mirror dac_cm tail vss nmos_rvt l=20n nfin=64 asej=5.8752e-14 adej=5.8752e-14 psej=4.352e-06 pdej=4.352e-06 $ 5.3 mV sigma for the pair, rvt keeps 0.1 V across it at 0.47 V in
Nota_la gate la_cm stack_gate vss nmos_slvt l=20n nfin=64 asej=5.8752e-14 adej=5.8752e-14 psej=4.352e-06 pdej=4.352e-06
Nota_la_lower stack_gate la_cm tail vss nmos_rvt l=20n nfin=64 asej=5.8752e-14 adej=5.8752e-14 psej=4.352e-06 pdej=4.352e-06
Rdeg_mirror vdd deg_mirror {80k*res_scale} $ cuts the loads' share of the offset by about 3, leaves the gate room to reach 0.58 V at ff 100 C
Rdeg_gate vdd deg_gate {80k*res_scale}
Nload_mirror mirror mirror deg_mirror vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07 $ slvt leaves the gate near the lift device's own Vgs
Nload_gate gate mirror deg_gate vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07

* Lift
* A current sink, not a resistor, draws from the lift node, so the lift device
* keeps conducting where the lift sits below the common mode (ff, coarse range).
Nlift lift gate vdd vdd pmos_lvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=2.176e-06 pdej=2.176e-06 $ 32 fins keep the gate within the OTA's reach at 10 uA, ss_cold
Nsink lift bias sink_source vss nmos_lvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=2.176e-06 pdej=2.176e-06 $ about 8 uA, more than the coarse outputs send into the lift at ff
Rsink_source sink_source vss {12.5k*res_scale}
Cmiller gate lift {50f*cap_scale}

* Wire loads
Cw_bitb0 bitb0 vss {0.15f*wire_scale}
Cw_bitb1 bitb1 vss {0.15f*wire_scale}
Cw_bitb2 bitb2 vss {0.15f*wire_scale}
Cw_bitb3 bitb3 vss {0.15f*wire_scale}
Cw_bitb4 bitb4 vss {0.15f*wire_scale}
Cw_bitb5 bitb5 vss {0.15f*wire_scale}
Cw_tb6 tb6 vss {0.15f*wire_scale}
Cw_drive_p0 drive_p0 vss {0.15f*wire_scale}
Cw_drive_p1 drive_p1 vss {0.15f*wire_scale}
Cw_drive_p2 drive_p2 vss {0.15f*wire_scale}
Cw_drive_p3 drive_p3 vss {0.15f*wire_scale}
Cw_drive_p4 drive_p4 vss {0.15f*wire_scale}
Cw_drive_p5 drive_p5 vss {0.15f*wire_scale}
Cw_drive_p6 drive_p6 vss {0.15f*wire_scale}
Cw_ladder_p0 ladder_p0 vss {0.15f*wire_scale}
Cw_ladder_p1 ladder_p1 vss {0.15f*wire_scale}
Cw_ladder_p2 ladder_p2 vss {0.15f*wire_scale}
Cw_ladder_p3 ladder_p3 vss {0.15f*wire_scale}
Cw_ladder_p4 ladder_p4 vss {0.15f*wire_scale}
Cw_ladder_p5 ladder_p5 vss {0.15f*wire_scale}
Cw_ladder_p6 ladder_p6 vss {0.15f*wire_scale}
Cw_end_p end_p vss {0.15f*wire_scale}
Cw_top_p top_p vss {0.15f*wire_scale}
Cw_drive_n0 drive_n0 vss {0.15f*wire_scale}
Cw_drive_n1 drive_n1 vss {0.15f*wire_scale}
Cw_drive_n2 drive_n2 vss {0.15f*wire_scale}
Cw_drive_n3 drive_n3 vss {0.15f*wire_scale}
Cw_drive_n4 drive_n4 vss {0.15f*wire_scale}
Cw_drive_n5 drive_n5 vss {0.15f*wire_scale}
Cw_drive_n6 drive_n6 vss {0.15f*wire_scale}
Cw_ladder_n0 ladder_n0 vss {0.15f*wire_scale}
Cw_ladder_n1 ladder_n1 vss {0.15f*wire_scale}
Cw_ladder_n2 ladder_n2 vss {0.15f*wire_scale}
Cw_ladder_n3 ladder_n3 vss {0.15f*wire_scale}
Cw_ladder_n4 ladder_n4 vss {0.15f*wire_scale}
Cw_ladder_n5 ladder_n5 vss {0.15f*wire_scale}
Cw_ladder_n6 ladder_n6 vss {0.15f*wire_scale}
Cw_end_n end_n vss {0.15f*wire_scale}
Cw_top_n top_n vss {0.15f*wire_scale}
Cw_lift lift vss {0.15f*wire_scale}
Cw_dac_cm dac_cm vss {0.15f*wire_scale}
Cw_la_cm la_cm vss {0.15f*wire_scale}
Cw_bias bias vss {0.15f*wire_scale}
Cw_bias_source bias_source vss {0.15f*wire_scale}
Cw_tail_source tail_source vss {0.15f*wire_scale}
Cw_sink_source sink_source vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_stack_mirror stack_mirror vss {0.15f*wire_scale}
Cw_stack_gate stack_gate vss {0.15f*wire_scale}
Cw_mirror mirror vss {0.15f*wire_scale}
Cw_gate gate vss {0.15f*wire_scale}
Cw_deg_mirror deg_mirror vss {0.15f*wire_scale}
Cw_deg_gate deg_gate vss {0.15f*wire_scale}

* operating point guesses for the servo, from the DAC alone at tt, fine range
.nodeset v(lift)=0.45 v(gate)={vdd-0.22} v(mirror)={vdd-0.226} v(deg_mirror)={vdd-0.09} v(deg_gate)={vdd-0.09}
.nodeset v(tail)={vdd-0.435} v(stack_mirror)={vdd-0.307} v(stack_gate)={vdd-0.307}
.nodeset v(dac_cm)=0.47 v(la_cm)=0.47 v(bias)=0.33 v(bias_source)=0.11 v(tail_source)=0.11 v(sink_source)=0.11

.ends trim_dac
