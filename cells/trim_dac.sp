* Trim DAC

.subckt trim_dac t0 t1 t2 t3 t4 t5 t6 range sense_p sense_n trim_p trim_n vdd vss

* Complement the code
Nbar0_n tb0 t0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08 $ drives a 6-fin and a 9-fin gate, static
Nbar0_p tb0 t0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar1_n tb1 t1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar1_p tb1 t1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar2_n tb2 t2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar2_p tb2 t2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar3_n tb3 t3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar3_p tb3 t3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar4_n tb4 t4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar4_p tb4 t4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar5_n tb5 t5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar5_p tb5 t5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar6_n tb6 t6 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar6_p tb6 t6 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nrange_bar_n fine range vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nrange_bar_p fine range vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08

* P ladder, R-2R from the drivers
* The p ladder carries the offset-binary code and ends in a 2R leg to vss. The n
* ladder carries its complement and ends in a 2R leg to vdd, which takes out the
* half step that a complemented code would leave at code 0.
Nlegp0_n drive_p0 tb0 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07 $ 0.9 kohm on, taken out of the leg resistor, 2 fins left 1.3 mV at code 0 at ss 100 C with low passives
Nlegp0_p drive_p0 tb0 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07 $ 0.8 kohm on, matches the NMOS
Nlegp1_n drive_p1 tb1 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegp1_p drive_p1 tb1 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegp2_n drive_p2 tb2 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegp2_p drive_p2 tb2 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegp3_n drive_p3 tb3 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegp3_p drive_p3 tb3 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegp4_n drive_p4 tb4 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegp4_p drive_p4 tb4 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
Nlegp5_n drive_p5 tb5 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nlegp5_p drive_p5 tb5 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=6.12e-07 pdej=6.12e-07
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

* Scale each ladder and follow the amplifier's common mode
* The ladders' own common mode is vdd/2 and carries 0.54 of the output in the
* coarse range, so no resistor mix can follow the limiting amplifier's common
* mode. A servo moves the lift node until the DAC's common mode equals the
* amplifier's. A DAC loaded by a replica of the amplifier's output stage was not
* used, because its step would follow vdd - Vgs, which moves from -12 % to +8 %
* over the corners. The resistors alone set the scale, 0.128 of the ladder swing
* in the fine range and 0.537 in the coarse range. Both lift resistors meet at
* one node, so the lift device carries common-mode current only and its output
* resistance stays out of the scale.
Rscale_p ladder_p6 trim_p {30k*res_scale} $ 50k with the ladder's own 20k
Rtop_p vdd trim_p {100k*res_scale} $ keeps the lift 70 mV below vdd in the coarse range at ss_cold
Rlift_p lift trim_p {191.6k*res_scale} $ lift near 0.52 V in both ranges at tt
Rsense_p trim_p dac_cm {500k*res_scale} $ 2 % of the coarse load, pole with the OTA gate above 200 MHz
Nfine_top_p top_p range lift vdd pmos_slvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=1.088e-06 pdej=1.088e-06 $ estimated 0.6 kohm at 0.55 V, taken out of Rfine_top
Rfine_top_p top_p trim_p {8.6k*res_scale}
Nfine_bottom_p bottom_p fine vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07 $ 2.7 kohm on, taken out of Rfine_bottom
Rfine_bottom_p trim_p bottom_p {97.1k*res_scale}
Chold_p trim_p vss {16f*cap_scale} $ absorbs the trim pair's kickback, small enough that a full coarse step settles to 1.4 mV in 3.8 ns at ss_cold

Rscale_n ladder_n6 trim_n {30k*res_scale} $ 50k with the ladder's own 20k
Rtop_n vdd trim_n {100k*res_scale}
Rlift_n lift trim_n {191.6k*res_scale}
Rsense_n trim_n dac_cm {500k*res_scale}
Nfine_top_n top_n range lift vdd pmos_slvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=1.088e-06 pdej=1.088e-06
Rfine_top_n top_n trim_n {8.6k*res_scale}
Nfine_bottom_n bottom_n fine vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Rfine_bottom_n trim_n bottom_n {97.1k*res_scale}
Chold_n trim_n vss {16f*cap_scale} $ absorbs the trim pair's kickback

* Sense the amplifier's common mode
Rla_p sense_p la_cm {500k*res_scale} $ 0.1 % of the amplifier's 340 ohm load
Rla_n sense_n la_cm {500k*res_scale}

* Bias the servo
Rbias vdd bias {430k*res_scale} $ 1 uA at tt
Nbias bias bias vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Ntail tail bias vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07 $ 2 uA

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
* A current sink, not a resistor, draws from the lift node. With a resistor the
* lift device had to deliver only about 1.5 uA at the low lift of the coarse range
* at ff and 100 C, near cut-off and beyond the amplifier's reach, and about 9.5 uA
* at the high lift of ss and 0 C, where it has the least headroom.
Nlift lift gate vdd vdd pmos_lvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=1.088e-06 pdej=1.088e-06 $ conducts with 70 mV across it at ss_cold coarse
Nsink lift bias vss vss nmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.8e-07 pdej=6.8e-07 $ about 5 uA from the 1 uA bias
Cmiller gate lift {50f*cap_scale} $ common-mode step settles within 1 mV in 5.7 to 8.4 ns in the fine range, overshoot under 25 %

* Wire loads
Cw_tb0 tb0 vss {0.15f*wire_scale}
Cw_tb1 tb1 vss {0.15f*wire_scale}
Cw_tb2 tb2 vss {0.15f*wire_scale}
Cw_tb3 tb3 vss {0.15f*wire_scale}
Cw_tb4 tb4 vss {0.15f*wire_scale}
Cw_tb5 tb5 vss {0.15f*wire_scale}
Cw_tb6 tb6 vss {0.15f*wire_scale}
Cw_fine fine vss {0.15f*wire_scale}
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
Cw_bottom_p bottom_p vss {0.15f*wire_scale}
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
Cw_bottom_n bottom_n vss {0.15f*wire_scale}
Cw_lift lift vss {0.15f*wire_scale}
Cw_dac_cm dac_cm vss {0.15f*wire_scale}
Cw_la_cm la_cm vss {0.15f*wire_scale}
Cw_bias bias vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_stack_mirror stack_mirror vss {0.15f*wire_scale}
Cw_stack_gate stack_gate vss {0.15f*wire_scale}
Cw_mirror mirror vss {0.15f*wire_scale}
Cw_gate gate vss {0.15f*wire_scale}
Cw_deg_mirror deg_mirror vss {0.15f*wire_scale}
Cw_deg_gate deg_gate vss {0.15f*wire_scale}

* operating point guesses for the servo, from the lane at tt and ss_cold
.nodeset v(lift)=0.515 v(gate)={vdd-0.28} v(mirror)={vdd-0.225} v(deg_mirror)={vdd-0.08} v(deg_gate)={vdd-0.08}
.nodeset v(tail)={vdd-0.45} v(stack_mirror)={vdd-0.31} v(stack_gate)={vdd-0.313}
.nodeset v(dac_cm)=0.47 v(la_cm)=0.47 v(bias)=0.24

.ends trim_dac
